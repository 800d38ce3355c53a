"""Comparisons of opal-slice cells with the kit's own standard cells."""
