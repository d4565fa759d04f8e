.subckt dram_drv data en pad
* vdrv must come from the deck's own .param, so a corner can never run on a default
bdrive 0 pad i = (vdrv * v(data) - v(pad)) * v(en) / 40
cpad pad 0 0.5p
.ends dram_drv
