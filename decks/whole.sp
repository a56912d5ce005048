* AXLE whole macro {{ purpose }}, {{ corner }}, scenario {{ scenario }}
.lib "{{ models }}" {{ section }}
.temp {{ temp }}
.options gminsteps=0 klu

* SUPPLIES AND PINS
Vvdd vccd1 0 {{ vdd }}
Vvss vssd1 0 0
{%- for pin in pins %}
V{{ pin.net }} {{ pin.net }} 0 {{ pin.source }}
{%- endfor %}
{%- for load in loads %}
Cload_{{ load.net }} {{ load.net }} 0 {{ load.value }}
{%- endfor %}

* MACRO
.include "{{ cards }}"
.include "{{ netlist }}"

* STORED STATES
* Held through the operating point and released for the transient: the bit cells, the slave
* latches of the flops and the sense amplifier latches, as a finished read leaves them.
{%- for state in states %}
.ic v({{ state.net }})={{ state.level }}
{%- endfor %}

* START GUESS
{%- for node in guess %}
.nodeset v({{ node.net }})={{ node.level }}
{%- endfor %}

* SAVED VECTORS
{%- for vector in saved %}
.save {{ vector }}
{%- endfor %}

.control
set noaskquit
rusage all
tran {{ step }} {{ stop }}{{ maximum }}
rusage all
{%- if charges %}

* CHARGES
{%- for charge in charges %}
meas tran m_{{ charge.net }} integ i(v{{ charge.net }}) from={{ charge.from }} to={{ charge.to }}
{%- endfor %}
{%- for charge in charges %}
echo "axle 0 {{ charge.name }} = $&m_{{ charge.net }}"
{%- endfor %}
{%- else %}

* DOUT
{%- for bit in bits %}
meas tran m_read_{{ bit }} when v({{ bit }})={{ half }} rise=1 td={{ fall }}
meas tran m_rise10_{{ bit }} when v({{ bit }})={{ low }} rise=1 td={{ fall }}
meas tran m_rise90_{{ bit }} when v({{ bit }})={{ high_level }} rise=1 td={{ fall }}
meas tran m_return_{{ bit }} when v({{ bit }})={{ half }} fall=1 td={{ rise }}
meas tran m_fall90_{{ bit }} when v({{ bit }})={{ high_level }} fall=1 td={{ rise }}
meas tran m_fall10_{{ bit }} when v({{ bit }})={{ low }} fall=1 td={{ rise }}
meas tran m_zero_{{ bit }} max v({{ bit }}) from={{ zero_fall }} to={{ zero_rise }}
meas tran m_one_{{ bit }} max v({{ bit }}) from={{ fall }} to={{ rise }}
{%- endfor %}
{%- for bit in bits %}
{%- for name in dout_names %}
echo "axle 0 {{ name }}_{{ bit }} = $&m_{{ name }}_{{ bit }}"
{%- endfor %}
{%- endfor %}

* STAGES
{%- for stage in stages %}
meas tran m_{{ stage.name }} when v({{ stage.net }})={{ half }} cross=1 from={{ stage.from }} to={{ stage.to }}
{%- endfor %}
{%- for level in levels %}
meas tran m_{{ level.name }} {{ level.kind }} v({{ level.net }}) {{ level.at }}
{%- endfor %}
{%- for stage in stages %}
echo "axle 0 {{ stage.name }} = $&m_{{ stage.name }}"
{%- endfor %}
{%- for level in levels %}
echo "axle 0 {{ level.name }} = $&m_{{ level.name }}"
{%- endfor %}

* WAVEFORMS
* From the first time point after the measured falling edge to the end of the run.
set wr_singlescale
set wr_vecnames
let cut-tstart = {{ fall }}
cutout {{ probes | join(" ") }}
wrdata {{ waves }} {{ probes | join(" ") }}
{%- endif %}
echo "axle end"
.endc
.end
