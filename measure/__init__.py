from .crossings import check_lock, crossings, mean_period
from .figures import hrr_figures, lo_figures
from .phase import cycle_phase_errors, duty_pct, mean_phase, pair_spacing, ring_spacings, settle_cycle, worst
from .readout import readout_figures
from .spectrum import tone, tone_amplitude
from .waveform import LockError, MeasureError, Waveform, read_waveform, time_mean
