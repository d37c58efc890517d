"""Sizing command."""

import sys

from dibtap.sizing.flow import main

sys.exit(main())
