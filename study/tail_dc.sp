tail current of one delay cell
* ============================================================================
* tail_dc.sp -- tail current against control and leg gate voltage
* ============================================================================

* inp is high and inn low, so outn is pulled down through its tail alone and
* the cross-coupled device on outn is off. Vout holds outn at mid-supply, and
* its current is the tail current. The run folder supplies header.sp and
* points.sp, as for the ring sweep, and cells/ is on the source path.

.include header.sp
.include points.sp
.include delay_cell.spice

Vdd   vdd  0 {vdd}
Vinp  inp  0 {vdd}
Vinn  inn  0 0
Vout  outn 0 {vdd/2}
Vctl  ctl  0 0
Vls   vls  0 0

Xcell inp inn outp outn ctl vls vdd 0 delay_cell

.control
* main device alone, then leg alone
dc vctl 0 $&supply 5m
let main = -i(vout)
dc vls 0 $&supply 5m
let leg = -i(vout)
let main = dc1.main
set wr_singlescale
set wr_vecnames
wrdata tail.txt main leg
.endc

.end
