* no_probe: no probe device in the deck
vg g 0 1
xm1 g g 0 0 sg13_lv_nmos
.tran 0.1n 8n
.end
