kind = "models"
kit = "sky130hd"
name = "justa_slow"

[[corner]]
name = "corner_a"
lib = ["build/lib/corner_a/justa_corner_a.lib"]

[[corner]]
name = "corner_b"
lib = ["build/lib/corner_b/justa_corner_b.lib"]

[library]
cells = ["cell_a"]
