* ss cscale=1.1 rscale=1.2 temp=-40.0 vdd=0.665
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.option seed=1 
.temp -40.0
.param vdd=0.665
.param rscale=1.2
.param cscale=1.1
