* ss cap_scale=1.15 temp=-40.0 vdd=0.665
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.option seed=1
.temp 125.0
.param vdd=0.665
.param cap_scale=1.15
