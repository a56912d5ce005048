# The kit's magicrc adds the kit's own mag folders to the search path, and
# Magic writes every .ext beside the .mag it read, so only the job folder is searched.
if {[catch {
    path search [list {{ dir }}]
    load {{ cell }} -dereference

{%- if flatten %}

    # FLATTEN
{%- if labelled %}
    flatten {{ cell }}_flat
{%- else %}
    flatten -nolabels {{ cell }}_flat
{%- endif %}
    load {{ cell }}_flat -dereference
{%- for label in labels %}
    box values {{ label.x1 }}i {{ label.y1 }}i {{ label.x2 }}i {{ label.y2 }}i
    label {{ label.name }} c {{ label.layer }}
{%- endfor %}
{%- endif %}
    select top cell

    # EXTRACT
    extract style ngspice(si)
    extract do capacitance
    extract do coupling
    extract no resistance
    extract all
{%- if netlist %}

    # NETLIST
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice format ngspice
    ext2spice hierarchy off
    ext2spice -o [list {{ output }}]
{%- if hierarchical %}
    ext2spice hierarchy on
    ext2spice -o [list {{ hierarchical }}]
{%- endif %}
{%- endif %}
} message]} {
    puts "AXLE-ERROR: $message"
    quit -noprompt
}
puts "AXLE-DONE"
quit -noprompt
