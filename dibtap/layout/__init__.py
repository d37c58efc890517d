"""Layout generation through Magic."""
