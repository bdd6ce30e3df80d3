from measure.waveform import MeasureError, read_waveform

from .gates import gate_waveforms
from .mixer import MixerModel
from .network import ModelError
from .parameters import block_passives, switch_groups

HARMONICS = (1, 3, 5)


def hrr_model(tones, flo, offset, source_peak, loads, probe_v, tables):
    """The model's A1, A3 and A5 and its rejections for the three tone runs of one corner.

    tones maps each harmonic to its tone run's waveform file, loads holds the
    bench's source_r, load_c and load_r, and tables holds the paths of the mixer
    block's switch, rf and baseband tables.
    """
    groups = switch_groups(tables["switch"], probe_v)
    passives = block_passives(loads["source_r"], loads["load_c"], loads["load_r"],
                              tables["rf"], tables["baseband"])
    model = MixerModel(passives, groups)

    runs = {}
    for harmonic in HARMONICS:
        try:
            record = read_waveform(tones[harmonic])
        except MeasureError as error:
            raise ModelError(str(error)) from None
        # the same window as the transistors' DFT, the last offset period of the run
        runs[harmonic] = gate_waveforms(record, flo, record.end - 1 / offset, record.end)
    return model, model.rejection(runs, flo, offset, source_peak)
