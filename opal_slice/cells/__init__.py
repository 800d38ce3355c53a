"""Cell generators (one module per cell) and the cell table."""
