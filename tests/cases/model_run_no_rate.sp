* run at ss_cold, 1.62 V, -20 C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.option seed=1 reltol=1e-4
.temp -20
.param vdd=1.62
.param iin=5.02u
.include cells.spice
vvdd VDD VSS {vdd}
.param vdd=1.62
.param iin=5.02u
.param signoff_spare0=0 signoff_spare1=0
.end
