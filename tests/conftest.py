# Test setup

import sys
from pathlib import Path

# put the repository root on the path so the cacao package imports without installing
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
