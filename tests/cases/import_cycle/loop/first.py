from . import second

LEVEL = 1


def doubled():
    return 2 * second.level()
