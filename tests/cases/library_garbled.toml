[library]
cells = ["ibrel_cell_a", ibrel_cell_b]
