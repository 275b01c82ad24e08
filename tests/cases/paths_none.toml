# Timed paths

[path_settings]
slew_ns = 0.2
