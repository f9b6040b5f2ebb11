import sys
from pathlib import Path

# the bench scripts import their neighbour datafile.py, as they do when run as scripts
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
