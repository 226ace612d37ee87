comparator input-referred noise on the front end alone, an estimate from .noise

* each top plate loaded by one cap_cmim of a dac half's total area (1070 units of 1.44 um2), bottom at vref
xloadp topp vref cap_cmim w=39.25u l=39.25u m=1
xloadn topn vref cap_cmim w=39.25u l=39.25u m=1

.include comparator_noise_bench.spice
.end
