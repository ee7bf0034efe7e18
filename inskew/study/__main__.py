"""python -m inskew.study: the whole P/N study (make study)."""
import sys

from inskew.study.run import main

sys.exit(main())
