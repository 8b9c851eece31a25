coulee-column comparator threshold after a cold start, for the spread over mismatch samples

.include "$ROOT/benches/threshold_circuit.spice"

.control
set approaches = ( 1 )
.endc
.include "$ROOT/benches/threshold_search.spice"
.end
