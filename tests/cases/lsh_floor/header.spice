* header   stand-in for signoff's corner header, no models
.temp 25
.param vdd=1.8
.param vddl=1.2
