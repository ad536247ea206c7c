import sys

from gauvra.model.bench import main

sys.exit(main())
