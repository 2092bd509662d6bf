[vars]
cells = ["ibrel_cell_x"]

[library]
cells = ["ibrel_cell_a"]

[[bench]]
cells = ["ibrel_cell_y"]
