# made-up extraction script of a cell
