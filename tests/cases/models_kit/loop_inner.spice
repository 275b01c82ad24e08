* Included by loop.lib.spice, and includes it back
.lib "loop.lib.spice" tt
