# ------------------------------------------------------------------
# __main__.py    row decoder layout generator
# ------------------------------------------------------------------

import sys

from agate.macro.layout import main

sys.exit(main())
