tapcell -tapcell_master $::env(TAP_CELL_NAME) -distance $::env(TAP_DISTANCE)
