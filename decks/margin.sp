* AXLE read margin, {{ corner }}
.lib "{{ models }}" {{ section }}
.temp {{ temp }}
.options gminsteps=0 klu

* SUPPLIES AND DRIVEN NETS
* Every net of the benches that is not theirs follows its waveform in the replica's check
* deck at this corner and phases.
Vvdd vccd1 0 {{ vdd }}
Vvss vssd1 0 0
.include "{{ drive }}"

* BENCHES
.include "{{ benches }}"
{%- for port in ports %}
Cload{{ port }} b{{ port }}_dout{{ port }} 0 {{ load }}
{%- endfor %}

* SAVED VECTORS
{%- for port in ports %}
.save v(b{{ port }}_dout{{ port }})
{%- endfor %}

* STORED STATES AND START LEVELS
{%- for line in held %}
{{ line }}
{%- endfor %}
{%- for line in nodesets %}
{{ line }}
{%- endfor %}

.control
set noaskquit
{%- for seed in seeds %}
{%- set sample = loop.index0 %}

* SAMPLE {{ sample }}, SEED {{ seed }}
echo "axle {{ sample * 2 * steps }} seed = {{ seed }}"
{%- for read in reads %}
{%- for port in ports %}
set passing{{ port }} = 0
set failing{{ port }} = {{ limit }}
{%- endfor %}
{%- for step in range(steps) %}
{%- set point = (sample * 2 + read) * steps + step %}
* Every trial starts from a fresh circuit: without reset a trial depended on the trials run
* before it (at ss_100C_1v60 the read of '1' after 13 trials failed where alone it read).
* reset draws every device's mismatch again, so the seed is set before it and each trial
* of a sample gets the same draws.
setseed {{ seed }}
reset
{%- for port in ports %}
{%- if step == 0 %}
set trial{{ port }} = 0
{%- elif step == 1 %}
set trial{{ port }} = {{ limit }}
{%- else %}
let middle = ($passing{{ port }} + $failing{{ port }}) / 2
set trial{{ port }} = "$&middle"
{%- endif %}
let volts = {% if read == 1 %}-{% endif %}$trial{{ port }} / 1000
alter voffset{{ port }} dc = $&volts
{%- endfor %}
tran {{ time_step }} {% if read == 0 %}{{ zero_rise }}{% else %}{{ rise }}{% endif %}
{%- for port in ports %}
meas tran zero{{ port }} max v(b{{ port }}_dout{{ port }}) from={{ zero_fall }} to={{ zero_rise }}
echo "axle {{ point }} offset{{ port }} = $trial{{ port }}"
echo "axle {{ point }} zero{{ port }} = $&zero{{ port }}"
{%- if read == 1 %}
meas tran one{{ port }} max v(b{{ port }}_dout{{ port }}) from={{ fall }} to={{ rise }}
echo "axle {{ point }} one{{ port }} = $&one{{ port }}"
{%- endif %}
{%- if step >= 2 %}
{%- if read == 0 %}
if zero{{ port }} < {{ low }}
{%- else %}
if (zero{{ port }} < {{ low }}) & (one{{ port }} > {{ high_level }})
{%- endif %}
  set passing{{ port }} = "$trial{{ port }}"
else
  set failing{{ port }} = "$trial{{ port }}"
end
{%- endif %}
{%- endfor %}
* Every transient leaves a plot; without this a block of 25 samples grew past 3 GB.
destroy all
{%- endfor %}
{%- endfor %}
{%- endfor %}
echo "axle end"
.endc
.end
