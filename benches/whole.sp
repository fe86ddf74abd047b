cesint whole circuit

* 1 pF photodiode
.param cpd = 1
.include $ROOT/benches/whole_frames.spice

.end
