* made-up extraction of a cell
