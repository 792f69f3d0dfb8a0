# ============================================================================
#  tmpdir.py    print the temporary folder that KLayout's Python sees
# ============================================================================

import sys
import tempfile

print("tmpdir " + tempfile.gettempdir())
if fail == "yes":
    sys.exit(1)
