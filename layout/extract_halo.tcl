crashbackups stop
if {[catch {
    drc off
    gds read $env(ARRAY_GDS)
    if {[cellname list exists dac_array] eq 0} { error "dac_array was not read from $env(ARRAY_GDS)" }
    load dac_array
    select top cell
    expand

    # HALO
    # Magic reads a bare number as lambda, so the value carries its unit. It is read back in
    # internal units to make sure that it took.
    extract halo $env(ARRAY_HALO_UM)um
    set halo [expr {[extract halo] * [cif scale out]}]
    if {abs($halo - $env(ARRAY_HALO_UM)) > 0.01} { error "halo set to $halo um" }

    # CAPACITANCE ONLY
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract no resistance
    extract do aliases
    extract all
    ext2spice -o dac_array_raw.spice
} problem]} {
    puts "Error: $problem"
    exit 1
}
puts "halo_um = $halo"
exit 0
