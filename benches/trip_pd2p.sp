cesint trip with a 2 pF photodiode

* the whole bench with twice the photodiode's junction
.param cpd = 2
.include $ROOT/benches/whole_frames.spice

.end
