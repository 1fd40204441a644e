import sys

from followerclock.study.main import main

sys.exit(main())
