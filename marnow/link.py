"""Link bench: PRBS words received correctly after calibration."""

from marnow import prbs
from marnow.clock import EARLY, Clock, first_rise, word
from marnow.stimulus import WORDS
from marnow.wavefile import WaveError

COUNTED = 64


def measure(waves):
    transmit = Clock(waves, "v(clk)")
    receive = Clock(waves, "v(rclk)")
    data = [waves[f"v(d{lane})"] for lane in range(prbs.LANES)]
    outputs = [waves[f"v(q{lane})"] for lane in range(prbs.LANES)]
    done = waves["v(done)"]
    threshold, period = transmit.threshold, transmit.period

    # first data cycle, two cycles clear of done
    finished = first_rise(waves, done, threshold)
    if finished is None:
        raise WaveError(f"{waves.path}: done never rises, so calibration did not finish")
    later = [k for k, edge in enumerate(transmit.rising) if edge >= finished + 2 * period]
    if not later:
        raise WaveError(f"{waves.path}: the record ends within two cycles of done")
    first = later[0]
    cycles = range(first, min(first + COUNTED, len(transmit.rising)))

    # sent and received words
    sent, received = [], []
    for k in cycles:
        edge = float(transmit.rising[k])
        sent.append(word(waves, data, edge - EARLY * period, threshold))
        falling = receive.next_falling(edge)
        strobe = receive.next_rising(falling) if falling is not None else None
        received.append(word(waves, outputs, strobe, threshold))

    # the PRBS word at the first data cycle fixes the alignment
    stream = prbs.words(WORDS)
    offsets = [offset for offset in range(WORDS - COUNTED + 1)
               if sent == stream[offset:offset + len(sent)]]
    if not offsets:
        shown = " ".join(f"{value:x}" for value in sent[:8])
        raise WaveError(f"{waves.path}: the words sent from cycle {first} ({shown} ...) do not follow "
                        "the PRBS stream of marnow.prbs, so the stimulus is broken")
    if len(offsets) > 1:
        raise WaveError(f"{waves.path}: only {len(sent)} data cycles in the record, too few to align "
                        "with the PRBS stream")
    expected = stream[offsets[0]:offsets[0] + COUNTED]

    words_ok = sum(got == want for got, want in zip(received, expected))
    return {"words_ok": words_ok, "first_data_cycle": first}
