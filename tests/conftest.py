"""Test setup."""

import sys
from pathlib import Path

# Import the nuklo package from this work tree
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
