coulee-column comparator threshold after a cold start and after a decision of each sign

.include "$ROOT/benches/threshold_circuit.spice"

* approach 1: cold start, 2: after "above", 3: after "below"
.control
set approaches = ( 1 2 3 )
.endc
.include "$ROOT/benches/threshold_search.spice"
.end
