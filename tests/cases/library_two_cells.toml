[library]
cells = ["ibrel_cell_b", "ibrel_cell_a"]
layout = "build/gds/{cell}.gds"
