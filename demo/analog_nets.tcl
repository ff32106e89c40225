# ---------------------------------------------------------------------------
# analog_nets.tcl: dont_touch on the row cells' analog nets
# ---------------------------------------------------------------------------

# Shield these nets from repair, which after global routing stopped with
# RSZ-0074 on VT, a net that reaches both terminations
set analog_pins   {INP INN VT VBN IOUT A A_N Y Y_N}
set template_site $::env(TEMPLATE_SITE_NAME)

foreach instance [[ord::get_db_block] getInsts] {
    set site [[$instance getMaster] getSite]
    if {$site eq "NULL" || [$site getName] ne $template_site} {
        continue
    }

    foreach terminal [$instance getITerms] {
        set net [$terminal getNet]
        set pin [[$terminal getMTerm] getName]
        if {$net eq "NULL" || [lsearch -exact $analog_pins $pin] < 0} {
            continue
        }
        set_dont_touch [get_nets [$net getName]]
        utl::report "dont_touch [$net getName] at [$instance getName]/$pin"
    }
}
