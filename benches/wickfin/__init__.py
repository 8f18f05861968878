# ------------------------------------------------------------------------------
# __init__.py              bench package over the link model
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

# The package takes its generators, eye and input checks from model/, so the
# project root is appended for scripts that only put benches/ on the path.
_ROOT = str(Path(__file__).resolve().parents[2])
if _ROOT not in sys.path:
    sys.path.append(_ROOT)
