# Extract a drawn block's GDS with its parallel fingers merged (Magic's ext2spice merge conservative:
# only devices alike in every terminal and size become one instance with M=n), so that the stage's
# transient benches simulate one model instance per device rather than one per finger.
# Nets, capacitance and port order are Magic's, as signoff's own extraction reads them. -d spreads each
# node's junction area and perimeter over the devices on it: without it Magic gives a shared drain's whole
# area to one finger, and a merged instance multiplies that by M (the main loop lost 6 deg at ff_hot).
# Magic reads every text label of the GDS as a port: PORTS names the ports, and the other labels
# (internal nets) are turned back into labels that only name their nets.
# Run: GDS=... CELL=... PORTS=... OUT=... magic -dnull -noconsole -rcfile $MAGICRC scripts/pex_merged.tcl
crashbackups stop
drc off
gds read $env(GDS)
load $env(CELL)
select top cell
expand
set inner {}
for {set i [port first]} {$i > 0 && $i <= [port last]} {incr i} {
    set n [port $i name]
    if {$n ne "" && $n ni $env(PORTS)} {lappend inner $n}
}
foreach n $inner {
    box values 0 0 0 0
    findlabel $n
    select area label
    port remove
}
foreach p $env(PORTS) {
    if {[catch {port $p index} k] || $k eq ""} {error "no port $p in $env(CELL)"}
}
select top cell
extract do local
ext2spice lvs
ext2spice merge conservative
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -d -o $env(OUT)
puts "pex_merged: wrote $env(OUT)"
quit -noprompt
