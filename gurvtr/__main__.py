import sys

from gurvtr.cli import main

sys.exit(main())
