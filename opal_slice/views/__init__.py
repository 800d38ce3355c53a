"""Views of the cells: xschem netlists, LEF, Verilog models, datasheets."""
