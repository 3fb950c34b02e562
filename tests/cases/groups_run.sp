narvik sparam bench, a sample deck cut short
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.option seed=7 reltol=1e-4 method=gear
.include cells.spice
.control
ac lin 91 1e9 10e9
.endc
.end
