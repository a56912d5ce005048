* AXLE read, {{ corner }}, scenario {{ scenario }}
{% include "circuit.sp" %}
* START LEVELS
* The nets that .ic does not hold are guided to their levels at t = 0, read from the
* start-level deck, so that the operating point after each reset takes a few Newton
* iterations instead of source stepping.
.include "{{ nodeset }}"

* SAVED VECTORS
{%- for net in saved %}
.save v({{ net }})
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
