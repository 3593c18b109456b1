from pathlib import Path


class MissesError(ValueError):
    pass


def read_misses(path):
    """{test id: reason} of the cases that fail today and stay in as listed misses."""
    path = Path(path)
    if not path.is_file():
        raise MissesError(f"no list of misses at {path}")
    misses = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        if len(words) < 2 or len(words[1].split()) < 3:
            raise MissesError(f"{path.name}:{number}: a miss needs its test id and a reason")
        if words[0] in misses:
            raise MissesError(f"{path.name}:{number}: {words[0]} is listed twice")
        misses[words[0]] = words[1].strip()
    return misses


def mark_misses(items, path):
    """Marks each listed test of a pytest session as an expected failure. The mark is strict, so a
    listed case that passes fails until it leaves the list."""
    import pytest

    try:
        misses = read_misses(path)
    except MissesError as error:
        raise pytest.UsageError(str(error)) from None
    known = {item.nodeid for item in items}
    files = {nodeid.split("::")[0] for nodeid in known}
    for nodeid in misses:
        if nodeid.split("::")[0] in files and nodeid not in known:
            raise pytest.UsageError(f"{Path(path).name} lists {nodeid}, which is no test")
    for item in items:
        if item.nodeid in misses:
            item.add_marker(pytest.mark.xfail(reason=misses[item.nodeid], strict=True))
