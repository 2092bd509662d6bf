[library]
cells = []
