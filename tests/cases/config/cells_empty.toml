# No cells listed.
