# Input pair size

# Unit finger of pair_unit and dummy_unit. The gm/ID tables are swept at this
# width, because the models are characterised per drawn finger.
source [file join [file dirname [info script]] devices.tcl]
set finger_width [dict get $devices pfet_01v8_lvt width]

# Length and fingers per side come from the sizer. An even count keeps the
# two rows a common centroid.
source [file join [file dirname [info script]] boost_ota.sizes]
set finger_length [dict get $sizes pair length]
set fingers_per_side [dict get $sizes pair fingers]
