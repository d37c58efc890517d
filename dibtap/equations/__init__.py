"""Design relations of the class-AB memory."""
