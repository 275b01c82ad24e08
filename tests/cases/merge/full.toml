name = "justa_full"

[[corner]]
name = "corner_a"

[library]
cells = ["cell_a", "cell_b"]
