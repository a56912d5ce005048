* AXLE threshold spread, {{ corner }}
.lib "{{ models }}" {{ section }}
.temp {{ temp }}

* DIODE-CONNECTED DEVICES
* Each carries 100 nA times W/L, so its gate-source voltage is its threshold by the constant
* current definition.
{%- for device in devices %}
I{{ device.name }} 0 d_{{ device.name }} {{ device.current }}
X{{ device.name }} d_{{ device.name }} d_{{ device.name }} 0 0 sky130_fd_pr__{{ device.model }} w={{ device.w }} l={{ device.l }}
{%- endfor %}

.control
set noaskquit
{%- for seed in seeds %}

* SAMPLE {{ loop.index0 }}, SEED {{ seed }}
setseed {{ seed }}
reset
op
echo "axle {{ loop.index0 }} seed = {{ seed }}"
{%- set sample = loop.index0 %}
{%- for device in devices %}
let vt = v(d_{{ device.name }})
echo "axle {{ sample }} vt_{{ device.name }} = $&vt"
{%- endfor %}
{%- endfor %}
echo "axle end"
.endc
.end
