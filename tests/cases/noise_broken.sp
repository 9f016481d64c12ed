* Noise analysis with an input source that is not in the circuit
r1 a 0 1k
.control
noise v(a) vmissing dec 1 1 10
.endc
.end
