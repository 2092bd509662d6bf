[library]
cells = ["ibrel_cell_a"]
cells = ["ibrel_cell_b"]
