"""Views made from the drawn cells: xschem netlists, LEF."""
