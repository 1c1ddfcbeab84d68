"""Loop model report entry"""

import sys

from hoist.loop.report import main

sys.exit(main())
