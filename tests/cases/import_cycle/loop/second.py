def level():
    from .first import LEVEL

    return LEVEL
