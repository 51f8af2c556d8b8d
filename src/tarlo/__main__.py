import sys

from tarlo.cli import main

sys.exit(main())
