"""trim-lag: drivers for the SG13G2 delay and hold-fix cell library."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
LIB = ROOT / "lib"
CELLS = ROOT / "cells"
