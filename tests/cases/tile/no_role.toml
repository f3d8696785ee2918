# the library of the first tile with one more cell that the tile has no role for
[library]
cells = ["INV_X1", "TIEHI", "TIELO", "TAP", "CFGLAT", "RMUX2", "BUF_X2", "XGATE", "FILL1", "FILL2"]
