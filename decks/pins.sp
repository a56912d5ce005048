* AXLE input pin capacitance, {{ corner }}
.lib "{{ models }}" {{ section }}
.temp {{ temp }}
.options klu

* SUPPLIES
Vvdd vccd1 0 {{ vdd }}
Vvss vssd1 0 0

* PINS
{%- for source in sources %}
V{{ source.net }} {{ source.net }} 0 {{ source.level }}
{%- endfor %}

* INPUT LOADS
.include "{{ cards }}"
.include "{{ netlist }}"

* SAVED VECTORS
{%- for measure in measures %}
.save i(v{{ measure.net }})
{%- endfor %}

.control
set noaskquit
tran {{ step }} {{ stop }} 0 {{ step }}
{%- for measure in measures %}
meas tran m_{{ measure.net }} integ i(v{{ measure.net }}) from={{ measure.from }} to={{ measure.to }}
{%- endfor %}
{%- for measure in measures %}
echo "axle 0 {{ measure.name }} = $&m_{{ measure.net }}"
{%- endfor %}
echo "axle end"
.endc
.end
