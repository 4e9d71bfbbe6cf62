import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
os.environ["PDK"] = "ihp-sg13g2"
os.environ.setdefault("PDK_ROOT", "/opt/pdk")
os.environ.setdefault("PYTHON_EXE", "/opt/eda/bin/python3")
os.environ.setdefault("TMPDIR", "/tmp")
