* Code staircases held at 0 for the trim search

.control
* Unrolled, because ngspice 45 crashes on @vp$bit[pwl] inside foreach.
let code_pwl0 = @vp0[pwl]
let code_pwl1 = @vp1[pwl]
let code_pwl2 = @vp2[pwl]
let code_pwl3 = @vp3[pwl]
let code_pwl4 = @vp4[pwl]
let code_pwl5 = @vp5[pwl]
let code_pwl6 = @vp6[pwl]
let code_pwl7 = @vp7[pwl]
alter @vp0[pwl] = [ 0 0 ]
alter @vp1[pwl] = [ 0 0 ]
alter @vp2[pwl] = [ 0 0 ]
alter @vp3[pwl] = [ 0 0 ]
alter @vp4[pwl] = [ 0 0 ]
alter @vp5[pwl] = [ 0 0 ]
alter @vp6[pwl] = [ 0 0 ]
alter @vp7[pwl] = [ 0 0 ]
.endc
