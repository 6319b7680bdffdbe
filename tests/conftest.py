"""Put the repository's python/ folder on sys.path."""
import sys
from pathlib import Path

PYTHON = Path(__file__).resolve().parents[1] / "python"
if str(PYTHON) not in sys.path:
    sys.path.insert(0, str(PYTHON))
