# The clock pin sits on the bottom edge. Left to the pin placer it landed on the right edge next to
# a VDD via stack of the power grid on Metal3, and detailed routing took some 25 iterations to clear
# that one spacing violation.
set_io_pin_constraint -pin_names {CLK} -region bottom:*
