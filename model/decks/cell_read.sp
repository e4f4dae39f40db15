luzel model, read charge of one cell over the read row's RWLB, one instance a sample

.include header.spice
.include cells.spice
* RWLB of the read row, replayed from the column run, and the sample instances typed out by the model
.include rwlb.inc
.include instances.inc

* SUPPLIES AND WRITE BITLINES
VDD vdd 0 {vdd}
VBL bl 0 {vdd}

.control
tran 10p 5n
set wr_singlescale
set wr_vecnames
.include currents.inc
.endc

.end
