* divider: a deck with no models, for cache and runner tests
* Supplies
V1 a 0 {{VOLTS}}
R1 a b 1k
R2 b 0 1k
.control
op
set opplot = $curplot
let vb = v(b)
setplot new
let idx = vector(1)
let vb_out = idx*0 + {$opplot}.vb
set wr_singlescale
set wr_vecnames
wrdata out.txt idx vb_out
echo JOULESCALE_DECK_DONE
quit
.endc
.end
