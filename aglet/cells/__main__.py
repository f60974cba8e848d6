from . import CELLS

print(" ".join(CELLS))
