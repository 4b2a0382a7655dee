* Two loops coupled at their sense nodes through rc
.subckt pair

* LEFT
gal gl 0 xl 0 1m
rol gl 0 1meg
col gl 0 10p
rll gl 0 1meg
gpl 0 xl gl 0 1m
rxl xl 0 100k
cxl xl 0 1p

* RIGHT
gar gr 0 xr 0 1m
ror gr 0 1meg
cor gr 0 10p
rlr gr 0 1meg
gpr 0 xr gr 0 1m
rxr xr 0 100k
cxr xr 0 1p

* COUPLING
rc xl xr 20k
.ends pair
