* pcf_ota supply current
XDUT vdd 0 inp inn outp outn ibias pcf_ota
VDD vdd 0 {vdd}
IBIAS ibias 0 10u

* Hold the outputs balanced with a servo on the input, of DC gain 50 as in the ac bench
VCM cm 0 {vicm}
ESERVOP inp cm servo 0 0.5
ESERVON inn cm servo 0 -0.5
GSERVO servo 0 outp outn 50m
RSERVO servo 0 1e3

.control
* Read the whole current from the supply, reference branch included
op
let idd_ua = -1e6*i(vdd)
print idd_ua
.endc
.end
