from .column import (LSB, Column, Parameters, Transfer, event_noise, gain_ratio, row_noise, transfer,  # noqa: F401
                     weights)
