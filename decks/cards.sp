* AXLE shared model cards against the kit's form, {{ corner }}
.lib "{{ models }}" {{ section }}
.include "{{ cards }}"
.temp {{ temp }}
* Off currents are picoamperes, so gmin must sit far below them.
.options gmin=1e-15 gminsteps=0
{%- for device in devices %}

* KEY {{ device.key }}
{%- for line in device.lines %}
{{ line }}
{%- endfor %}
{%- endfor %}

.control
set noaskquit
op
{%- for device in devices %}
{%- for quantity in ["on", "off"] %}
let {{ quantity }}_kit_{{ device.index }} = i(vd_{{ quantity }}_kit_{{ device.index }})
let {{ quantity }}_card_{{ device.index }} = i(vd_{{ quantity }}_card_{{ device.index }})
let {{ quantity }}_difference_{{ device.index }} = abs({{ quantity }}_kit_{{ device.index }} - {{ quantity }}_card_{{ device.index }}) / abs({{ quantity }}_kit_{{ device.index }})
echo "axle 0 {{ quantity }}_kit_{{ device.index }} = $&{{ quantity }}_kit_{{ device.index }}"
echo "axle 0 {{ quantity }}_card_{{ device.index }} = $&{{ quantity }}_card_{{ device.index }}"
echo "axle 0 {{ quantity }}_difference_{{ device.index }} = $&{{ quantity }}_difference_{{ device.index }}"
{%- endfor %}
{%- endfor %}

tran 2p 1.2n
{%- for device in devices %}
meas tran charge_kit_{{ device.index }} integ i(vg_charge_kit_{{ device.index }}) from=0 to=1.2n
meas tran charge_card_{{ device.index }} integ i(vg_charge_card_{{ device.index }}) from=0 to=1.2n
let charge_difference_{{ device.index }} = abs(charge_kit_{{ device.index }} - charge_card_{{ device.index }}) / abs(charge_kit_{{ device.index }})
echo "axle 0 charge_kit_{{ device.index }} = $&charge_kit_{{ device.index }}"
echo "axle 0 charge_card_{{ device.index }} = $&charge_card_{{ device.index }}"
echo "axle 0 charge_difference_{{ device.index }} = $&charge_difference_{{ device.index }}"
{%- endfor %}
echo "axle end"
.endc
.end
