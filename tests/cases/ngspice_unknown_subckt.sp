divider with an undefined subcircuit
* ------------------------------------------------------------------------------
* ngspice_unknown_subckt.sp: deck that stops ngspice on a netlist error
* ------------------------------------------------------------------------------

vin    in   0   1.2
rtop   in   out 10k
xbot   out  0   no_such_cell

.control
op
let vout_v = v(out)
print vout_v
.endc

.end
