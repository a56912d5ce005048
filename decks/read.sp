* AXLE read, {{ corner }}, scenario {{ scenario }}
.lib "{{ models }}" {{ section }}
.temp {{ temp }}
* The operating point without gmin stepping: when Newton's first attempt fails, ngspice goes
* to source stepping. At ff_n40C_1v95 gmin stepping took 1,011 iterations and 61 s of a
* point's 124 s; source stepping took 385 iterations and 17 s, and the point printed the same
* values. Every point pays its operating point, because it starts with reset.
.options gminsteps=0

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

.control
set noaskquit
{%- for point in points %}

* POINT {{ point.index }}: clock transition {{ point.slew_ps }} ps, load {{ point.load_ff }} fF
* A fresh circuit for every point: without reset, a point's transient depended on the
* points run before it (143 ps at ss_100C_1v60) although its operating point did not.
reset
{%- for port in ports %}
alter @vclk{{ port }}[pulse] = [ 0 {{ vdd }} {{ point.start }} {{ point.ramp }} {{ point.ramp }} {{ high }} {{ point.period }} ]
alter @vsel{{ port }}[pwl] = [ {{ point.select }} ]
alter @vprev{{ port }}[pwl] = [ {{ point.select_previous }} ]
alter cload{{ port }} = {{ point.load }}
{%- endfor %}
tran {{ step }} {{ point.stop }}

* EDGES
{%- for port in ports %}
meas tran m_read{{ port }} when v(dout{{ port }})={{ half }} rise=1 td={{ point.fall }}
meas tran m_rise10_{{ port }} when v(dout{{ port }})={{ low }} rise=1 td={{ point.fall }}
meas tran m_rise90_{{ port }} when v(dout{{ port }})={{ high_level }} rise=1 td={{ point.fall }}
meas tran m_return{{ port }} when v(dout{{ port }})={{ half }} fall=1 td={{ point.rise }}
meas tran m_fall90_{{ port }} when v(dout{{ port }})={{ high_level }} fall=1 td={{ point.rise }}
meas tran m_fall10_{{ port }} when v(dout{{ port }})={{ low }} fall=1 td={{ point.rise }}
meas tran m_clk_buf{{ port }} when v(clk_buf{{ port }})={{ half }} fall=1 td={{ point.fall }}
meas tran m_wl_en{{ port }} when v(wl_en{{ port }})={{ half }} rise=1 td={{ point.fall }}
meas tran m_wl{{ port }} when v(wl{{ port }})={{ half }} rise=1 td={{ point.fall }}
meas tran m_rbl_bl{{ port }} when v(rbl_bl{{ port }})={{ half }} fall=1 td={{ point.fall }}
meas tran m_s_en{{ port }} when v(s_en{{ port }})={{ half }} rise=1 td={{ point.fall }}
let split{{ port }} = v(sa_bl{{ port }}) - v(sa_br{{ port }})
meas tran m_split{{ port }} find split{{ port }} when v(s_en{{ port }})={{ half }} rise=1 td={{ point.fall }}
{%- endfor %}
{%- for port in ports %}
{%- for name in edges %}
echo "axle {{ point.index }} {{ name }}{{ port }} = $&m_{{ name }}{{ port }}"
{%- endfor %}
{%- endfor %}

* MONITORS
{%- for port in ports %}
meas tran m_zero_read{{ port }} max v(dout{{ port }}) from={{ point.zero_fall }} to={{ point.zero_rise }}
meas tran m_one_read{{ port }} max v(dout{{ port }}) from={{ point.fall }} to={{ point.rise }}
meas tran m_dout_fall1_{{ port }} find v(dout{{ port }}) at={{ point.zero_fall }}
meas tran m_dout_high2_{{ port }} max v(dout{{ port }}) from={{ point.quiet_from }} to={{ point.fall }}
meas tran m_dout_end{{ port }} max v(dout{{ port }}) from={{ point.settled }} to={{ point.stop }}
meas tran m_latch1_{{ port }} find v(latch{{ port }}) at={{ point.zero_fall }}
meas tran m_latch_bar1_{{ port }} find v(latch_bar{{ port }}) at={{ point.zero_fall }}
meas tran m_sa_bl1_{{ port }} find v(sa_bl{{ port }}) at={{ point.zero_fall }}
meas tran m_sa_br1_{{ port }} find v(sa_br{{ port }}) at={{ point.zero_fall }}
meas tran m_latch2_{{ port }} find v(latch{{ port }}) at={{ point.fall }}
meas tran m_latch_bar2_{{ port }} find v(latch_bar{{ port }}) at={{ point.fall }}
{%- endfor %}
{%- for port in ports %}
{%- for name in monitors %}
echo "axle {{ point.index }} {{ name }}{{ port }} = $&m_{{ name }}{{ port }}"
{%- endfor %}
{%- endfor %}

* START STATES
{%- for state in states %}
meas tran m_state_{{ state.net }} find v({{ state.net }}) at={{ point.start }}
{%- endfor %}
{%- for state in states %}
echo "axle {{ point.index }} state_{{ state.net }} = $&m_state_{{ state.net }}"
{%- endfor %}
{%- endfor %}
echo "axle end"
.endc
.end
