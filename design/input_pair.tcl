# Input pair size

# Unit finger of pair_unit and dummy_unit. The gm/ID tables are swept at this
# width, because the models are characterised per drawn finger.
set finger_width 5.0
set finger_length 0.35

# Fingers per side, set here until the sizer writes design/boost_ota.sizes.
# Any even count keeps the two rows a common centroid.
set fingers_per_side 24
