* Supply, inputs through 1 kOhm and the rated load

* supply, in series with the bench's own VRAMP from vramp to ground
VSUP vdd vramp {vdd}

* code inputs; the bench drives d0p to d7p, and the trim search forces all ones through VF0 to VF7
VF0 d0f d0p 0
VF1 d1f d1p 0
VF2 d2f d2p 0
VF3 d3f d3p 0
VF4 d4f d4p 0
VF5 d5f d5p 0
VF6 d6f d6p 0
VF7 d7f d7p 0
RD0 d0f d0 1k
RD1 d1f d1 1k
RD2 d2f d2 1k
RD3 d3f d3 1k
RD4 d4f d4 1k
RD5 d5f d5 1k
RD6 d6f d6 1k
RD7 d7f d7 1k

* trim inputs, set by the trim search
VT0 t0s 0 0
VT1 t1s 0 0
VT2 t2s 0 0
VT3 t3s 0 0
VT4 t4s 0 0
VT5 t5s 0 0
RT0 t0s t0 1k
RT1 t1s t1 1k
RT2 t2s t2 1k
RT3 t3s t3 1k
RT4 t4s t4 1k
RT5 t5s t5 1k

* offset trim inputs, set by the trim search; code 16 adds nothing
VO0 o0s 0 0
VO1 o1s 0 0
VO2 o2s 0 0
VO3 o3s 0 0
VO4 o4s 0 {vdd}
RO0 o0s o0 1k
RO1 o1s o1 1k
RO2 o2s o2 1k
RO3 o3s o3 1k
RO4 o4s o4 1k

* range input, 0 for the 1.2 V range; a bench steps it by altering the PWL
VG gs 0 pwl(0 0)
RG gs g 1k

* power-down input; the bench drives pds
RPD pds pd 1k

* rated load
RLOAD out 0 10k
CLOAD out 0 10p
