import pytest

from lvdscells.sweep import (AMPLIFIER_INPUT, CORNERS, LOOP_CT_CAPS, LOOP_MARGIN_MIN_DEG, Void, gather, loop_gain,
                             opened_loop)

# A loop of two poles with at least 76 degrees of margin has no step overshoot, which is what the
# tx_loop bench reads at 20 pF on every corner.
NO_OVERSHOOT_DEG = 76


@pytest.fixture(scope="module")
def loops(tmp_path_factory):
    results = {corner: figures for (corner,), figures in
               gather(loop_gain, [(corner,) for corner in CORNERS], tmp_path_factory.mktemp("tx_loop")).items()}
    lines = ["corner    " + "  ".join(f"PM {cap:>4s}  f0 (MHz)" for cap in LOOP_CT_CAPS) + "  gain (dB)"]
    for corner, figures in results.items():
        if isinstance(figures, Void):
            lines.append(f"{corner:8s}  void: {figures.error}")
            continue
        cells = [f"{margin:7.1f}  {crossing / 1e6:8.2f}"
                 for margin, crossing in zip(figures["loop.margin_deg"], figures["loop.crossing_hz"])]
        lines.append(f"{corner:8s}  " + "  ".join(cells) + f"  {figures['loop.dc_gain_db'][0]:9.1f}")
    print("\n" + "\n".join(lines))
    return results


def test_loop_opens_at_one_place():
    assert "CMSB" in opened_loop() and AMPLIFIER_INPUT not in opened_loop()


@pytest.mark.parametrize("corner", CORNERS)
def test_phase_margin(loops, corner):
    margins = dict(zip(LOOP_CT_CAPS, loops[corner]["loop.margin_deg"]))
    assert all(margin >= LOOP_MARGIN_MIN_DEG for margin in margins.values()), margins
    assert margins["20p"] >= NO_OVERSHOOT_DEG, margins
