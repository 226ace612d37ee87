comparator input-referred noise, an estimate from .noise

* top plates loaded by the two dac halves, bottom plates at vref
xdacp topp vref vref vref vref vref vref vref vref vref vref vref cdac
xdacn topn vref vref vref vref vref vref vref vref vref vref vref cdac

.include comparator_noise_bench.spice
.end
