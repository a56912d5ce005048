* AXLE read window, {{ corner }}, scenario {{ scenario }}
.lib "{{ models }}" {{ section }}
.temp {{ temp }}

* SUPPLIES AND INPUTS
Vvdd vccd1 0 {{ vdd }}
Vvss vssd1 0 0
{%- for port in ports %}
Vclk{{ port }} clk{{ port }} 0 pulse(0 {{ vdd }} {{ first.start }} {{ first.ramp }} {{ first.ramp }} {{ high }} {{ first.period }})
Vsel{{ port }} sel{{ port }} 0 pwl({{ select }})
Vprev{{ port }} prev{{ port }} 0 pwl({{ select_previous }})
Cload{{ port }} dout{{ port }} 0 {{ first.load }}
{%- endfor %}

* REPLICA
.include "{{ netlist }}"

* STORED DATA AND CONTROL FLOPS
{%- for nodeset in nodesets %}
.nodeset v({{ nodeset.net }})={{ nodeset.level }}
{%- endfor %}

.control
set noaskquit
{%- for point in points %}

* POINT {{ point.index }}: clock transition {{ point.slew_ps }} ps, load {{ point.load_ff }} fF
{%- for port in ports %}
alter @vclk{{ port }}[pulse] = [ 0 {{ vdd }} {{ point.start }} {{ point.ramp }} {{ point.ramp }} {{ high }} {{ point.period }} ]
alter cload{{ port }} = {{ point.load }}
{%- endfor %}
tran {{ step }} {{ point.stop }}
{%- for port in ports %}
meas tran m_read{{ port }} when v(dout{{ port }})={{ half }} rise=1 td={{ point.fall }}
meas tran m_rise10_{{ port }} when v(dout{{ port }})={{ low }} rise=1 td={{ point.fall }}
meas tran m_rise90_{{ port }} when v(dout{{ port }})={{ high_level }} rise=1 td={{ point.fall }}
meas tran m_return{{ port }} when v(dout{{ port }})={{ half }} fall=1 td={{ point.rise }}
meas tran m_fall90_{{ port }} when v(dout{{ port }})={{ high_level }} fall=1 td={{ point.rise }}
meas tran m_fall10_{{ port }} when v(dout{{ port }})={{ low }} fall=1 td={{ point.rise }}
meas tran m_quiet_before{{ port }} max v(dout{{ port }}) from={{ point.quiet_from }} to={{ point.fall }}
meas tran m_quiet_after{{ port }} max v(dout{{ port }}) from={{ point.settled }} to={{ point.stop }}
meas tran m_clk_buf{{ port }} when v(clk_buf{{ port }})={{ half }} fall=1 td={{ point.fall }}
meas tran m_wl_en{{ port }} when v(wl_en{{ port }})={{ half }} rise=1 td={{ point.fall }}
meas tran m_wl{{ port }} when v(wl{{ port }})={{ half }} rise=1 td={{ point.fall }}
meas tran m_rbl_bl{{ port }} when v(rbl_bl{{ port }})={{ half }} fall=1 td={{ point.fall }}
meas tran m_s_en{{ port }} when v(s_en{{ port }})={{ half }} rise=1 td={{ point.fall }}
let split{{ port }} = v(sa_bl{{ port }}) - v(sa_br{{ port }})
meas tran m_split{{ port }} find split{{ port }} when v(s_en{{ port }})={{ half }} rise=1 td={{ point.fall }}
{%- endfor %}
{%- for port in ports %}
{%- for name in names %}
echo "axle {{ point.index }} {{ name }}{{ port }} = $&m_{{ name }}{{ port }}"
{%- endfor %}
{%- endfor %}
{%- endfor %}
.endc
.end
