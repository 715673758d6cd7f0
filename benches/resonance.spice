* Held resonance peak

* Set resonance_hz to the frequency at which the vector response of the current ac plot is largest.
* The deck makes response just before its .include of this file.
.control
let resonance_hz = vecmax(real(frequency) * (response ge vecmax(response)))
set resonance_hz = "$&resonance_hz"
.endc
