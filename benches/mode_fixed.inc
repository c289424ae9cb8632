* one mode for the whole run
vmode mode_src 0 dc {mode_level*vlogic}
