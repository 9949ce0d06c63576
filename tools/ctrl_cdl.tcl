# Transistor-level netlist of the synthesised ctrl
set out $::env(CTRL_OUT)

# Read the cells and the mapped netlist
read_lef $::env(HD_TLEF)
read_lef $::env(HD_LEF)
read_liberty $::env(HD_LIB)
read_verilog $out/ctrl.v
link_design ctrl

# Tie the cell power and well pins
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect

# Write the instances with their power pins
write_cdl -masters $::env(HD_CDL) $out/ctrl.cdl

# Rewrite the subcircuit line in the RTL port order, with the power pins as ports
set handle [open $out/ctrl.v]
set verilog [read $handle]
close $handle
if {![regexp {module\s+ctrl\s*\(([^)]*)\)} $verilog -> port_text]} {
    error "no module header in $out/ctrl.v"
}
set ports [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $port_text]

set handle [open $out/ctrl.cdl]
set lines [split [read $handle] "\n"]
close $handle

set body {}
set header {}
set in_header 0
foreach line $lines {
    if {[string match ".SUBCKT ctrl *" $line]} {
        set in_header 1
        set header [lrange $line 2 end]
        continue
    }
    if {$in_header && [string match "+*" $line]} {
        lappend header {*}[string range $line 1 end]
        continue
    }
    set in_header 0
    regsub {^\.ENDS} $line {.ends} line
    lappend body [string map {"\\\[" "_" "\\\]" ""} $line]
}
if {[lsort $header] ne [lsort $ports]} {
    error "ports of ctrl.cdl ($header) differ from the RTL ($ports)"
}

# SPICE ignores case, so an inner net must not differ from a port only in case
set lower_ports [string tolower $ports]
foreach line $body {
    if {![string match "X*" $line]} continue
    foreach net [lrange $line 1 end-1] {
        if {[lsearch -exact $ports $net] < 0 && [lsearch -exact $lower_ports [string tolower $net]] >= 0} {
            error "inner net $net clashes with a port in SPICE"
        }
    }
}

set handle [open $out/ctrl.spice w]
puts $handle "* ctrl, synthesised to sky130_fd_sc_hd"
puts $handle ".subckt ctrl [join $ports] VPWR VGND"
foreach line $body {
    if {![string match "*.BUSDELIMITER*" $line] && ![string match "\* CDL Netlist*" $line]} {
        puts $handle $line
    }
}
close $handle
puts "ctrl: [llength $ports] ports and VPWR VGND, [llength [lsearch -all -regexp $body {^X}]] cells"
