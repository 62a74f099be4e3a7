* Code staircases back after the trim search

.control
alter @vp0[pwl] = code_pwl0
alter @vp1[pwl] = code_pwl1
alter @vp2[pwl] = code_pwl2
alter @vp3[pwl] = code_pwl3
alter @vp4[pwl] = code_pwl4
alter @vp5[pwl] = code_pwl5
alter @vp6[pwl] = code_pwl6
alter @vp7[pwl] = code_pwl7
.endc
