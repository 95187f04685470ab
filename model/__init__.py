"""dsm model package"""
from .dsp import (FS_HZ, F_BAND_HZ, OSR, R, FULL_SCALE_V, SNDR, bit_value, blackman_harris,
                  chop_sign, dc_error_pct_fs, dc_from_bits, demodulate, sinc2_decimate,
                  sinc2_last, sinc2_taps, sndr_db, worst_dc_error_pct_fs)
from .ideal_loop import A1, A2, LoopRun, simulate
