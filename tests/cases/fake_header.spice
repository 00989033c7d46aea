* fake_header.spice: what a corner header sets, without the kit
.temp 85
.param vdd=1.8
