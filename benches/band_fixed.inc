* one band code for the whole run
.param band2_level={floor(band_code/4)}
.param band1_level={floor(band_code/2)-2*floor(band_code/4)}
.param band0_level={band_code-2*floor(band_code/2)}
vband2 band2_src 0 dc {band2_level*vlogic}
vband1 band1_src 0 dc {band1_level*vlogic}
vband0 band0_src 0 dc {band0_level*vlogic}
