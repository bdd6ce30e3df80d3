import os

# one BLAS thread, because a threaded solve of these small systems is far slower on a loaded machine
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

from .gates import gate_waveforms, ideal_gates  # noqa: E402
from .mixer import MixerModel, SwitchGroup, ideal_groups  # noqa: E402
from .monitor import monitor_sequence, pair_readings  # noqa: E402
from .network import Branch, ModelError, Passives, solve  # noqa: E402
