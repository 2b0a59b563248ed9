# ==============================================================================
# __init__.py
# Haavo sizing tool for negative-resistance amplifiers
# ==============================================================================
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
