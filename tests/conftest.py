# Test set-up
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
for folder in ("trim", "loop", "model"):
    sys.path.insert(0, str(ROOT / folder))
