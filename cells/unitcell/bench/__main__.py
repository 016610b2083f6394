"""`python3 -m cells.unitcell.bench`: the unit cell's benches' command line (see the package's text)."""
import sys

from cells.unitcell.bench import main

sys.exit(main())
