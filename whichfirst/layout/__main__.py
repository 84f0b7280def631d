# Command line of the layout assembly

import sys

from whichfirst.layout import main

sys.exit(main())
