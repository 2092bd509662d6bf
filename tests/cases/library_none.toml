[library]
layout = "build/gds/{cell}.gds"
