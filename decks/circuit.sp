.lib "{{ models }}" {{ section }}
.temp {{ temp }}
* The operating point without gmin stepping: when Newton's first attempt fails, ngspice goes
* to source stepping. At ff_n40C_1v95 gmin stepping took 1,011 iterations and 61 s of a
* point's 124 s; source stepping took 385 iterations and 17 s, and the point printed the same
* values.
.options gminsteps=0 klu

* SUPPLIES AND INPUTS
Vvdd vccd1 0 {{ vdd }}
Vvss vssd1 0 0
{%- for port in ports %}
Vclk{{ port }} clk{{ port }} 0 pulse(0 {{ vdd }} {{ first.start }} {{ first.ramp }} {{ first.ramp }} {{ high }} {{ first.period }})
Vsel{{ port }} sel{{ port }} 0 pwl({{ first.select }})
Vprev{{ port }} prev{{ port }} 0 pwl({{ first.select_previous }})
Cload{{ port }} dout{{ port }} 0 {{ first.load }}
{%- endfor %}

* REPLICA
.include "{{ cards }}"
.include "{{ netlist }}"

* STORED STATES
* Held through the operating point and released for the transient; .nodeset alone let
* every bit cell settle at its metastable point at ff_n40C_1v95.
{%- for state in states %}
.ic v({{ state.net }})={{ state.level }}
{%- endfor %}
