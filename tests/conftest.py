import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
sys.path.insert(0, str(Path(__file__).parent.parent))

# the package sets one thread for the numerical libraries, before any test loads numpy
import manrail  # noqa: E402,F401
