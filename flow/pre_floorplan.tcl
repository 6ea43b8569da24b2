# The delay cell u_far_dly (EN_FAR to u_lat_en, the output latch's late
# opening) is a buffer to the resizer, whose remove_buffers took it out at
# global placement: kept from the first stage on.
set_dont_touch [get_cells u_far_dly]
