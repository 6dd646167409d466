import sys
from pathlib import Path

# plain pytest, unlike python -m pytest, does not put the repository root on the path
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
