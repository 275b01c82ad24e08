name = "justa_full"

[[corner]]
name = "corner_a"
