* AXLE start levels, {{ corner }}, scenario {{ scenario }}
{% include "circuit.sp" %}
.control
set noaskquit
* ngspice prints the initial transient solution, the operating point with the .ic states
* held, which every read deck of this netlist and corner starts from. A plain op would
* ignore .ic.
tran 1e-12 1e-12
echo "axle end"
.endc
.end
