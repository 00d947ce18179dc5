# dotgen entry point

import sys

from dotgen.cli import main

sys.exit(main())
