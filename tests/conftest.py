# ==========================================================================
# conftest.py   test helpers on the import path
# ==========================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

# The post scripts import their shared reader from their own folder, which
# python puts on the path when signoff runs them as scripts.
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
