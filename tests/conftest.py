"""Shared test setup: the kit where the project expects it, and the repo importable without installing."""
from __future__ import annotations

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

os.environ.setdefault("PDK_ROOT", "/opt/pdk")
os.environ.setdefault("PDK", "sky130A")

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))
