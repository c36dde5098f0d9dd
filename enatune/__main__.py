import sys

from enatune.cli import main

sys.exit(main())
