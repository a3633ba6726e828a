# No corners listed.
corner = []
