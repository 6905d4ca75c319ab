* two-level netlist for the device voltage post, laid out as a signoff run folder
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include cells.spice
vvdd vdd 0 1.2
vin in 0 pwl(0 0 1n 1.2 2n 0.3)
xtop in out vdd 0 outer
xmtop out in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.control
tran 1n 2n
write record.raw
.endc
.end
