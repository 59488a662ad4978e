# olguard's xschemrc: the IHP SG13G2 kit's own, with the kit selected and olguard's symbols on
# the library path. The kit's xschemrc takes $PDK from the environment, and a machine whose
# default PDK is another kit would netlist against that one: this file sets ihp-sg13g2 itself.
#   xschem --rcfile xschem/xschemrc xschem/tb_olguard.sch      (or `make xschem`)
# $OLGUARD_VIEWS must name the directory of the generated views (olguard gen ... --out DIR).
set env(PDK) ihp-sg13g2
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} { set env(PDK_ROOT) /opt/pdk }
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
if {![info exists env(OLGUARD_VIEWS)]} {
  puts stderr "olguard: OLGUARD_VIEWS is not set: the pad33/ref8 symbols will include no SPICE view"
}
