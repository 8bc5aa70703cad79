import sys

from sizing import study

sys.exit(study.main())
