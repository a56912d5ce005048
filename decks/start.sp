* AXLE start levels, {{ corner }}, scenario {{ scenario }}
{% include "circuit.sp" %}
{%- if guess %}

* START GUESS
* Nets whose levels at the operating point follow from the stimulus, by a switch-level
* evaluation of the netlist, so that Newton's first attempt starts near the solution.
{%- for node in guess %}
.nodeset v({{ node.net }})={{ node.level }}
{%- endfor %}
{%- endif %}
.control
set noaskquit
* ngspice prints the initial transient solution, the operating point with the .ic states
* held, which every read deck of this netlist and corner starts from. A plain op would
* ignore .ic.
tran 1e-12 1e-12
echo "axle end"
.endc
.end
