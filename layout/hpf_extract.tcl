# HPF capacitance extraction

# read the drawn HPF and extract it flat, capacitance only
# Run from build/extracted, where Magic leaves its .ext files.
if {[catch {
    crashbackups stop
    drc off
    gds read ../gds/hpf.gds
    load hpf
    # flatten first, so that every device shares the top cell's substrate and taps
    cellname rename hpf hpf_hierarchy
    load hpf_hierarchy
    flatten hpf
    load hpf
    select top cell
    extract do local
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o hpf.spice
    puts "hpf_extract: wrote build/extracted/hpf.spice"
} message]} {
    puts stderr "hpf_extract: $message"
    exit 1
}
quit -noprompt
