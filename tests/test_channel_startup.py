import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "bench/channel_startup.sp"

# The stand-in channel drives the nodes that the bench reads with known waveforms. The output CM
# and vcm approach their final values as final - step * exp(-(t - start) / tau).
STANDIN = """
.subckt ota vss
vfree free vss pulse(0 {vdd} {q_start} 5n 5n {q_period/2-5n} {q_period})
bq q vss v = v(free) * (time < {q_stop}) * (1 - (time > {q_gap}) * (time < {q_gap} + {q_period}))
.ends ota

.subckt core vss
xota vss ota
.ends core

.subckt intcap vss
bvcm vcm vss v = {vcm_final} - {vcm_step} * exp(-max(time - {vcm_start}, 0) / {vcm_tau})
.ends intcap

.subckt comp vss
vfree free vss pulse(0 {vdd} 0.55u 5n 5n 1u 2u)
bsclk sclk vss v = v(free) * (1 - (time > {sclk_gap}) * (time < {sclk_gap} + 2u))
.ends comp

.subckt channel col vref clk rst byp dout vdd vddh vddd vss
xcore vss core
xintcap vss intcap
xcomp vss comp
bout outp vss v = {cm_final} - {cm_step} * exp(-max(time - {cm_start}, 0) / {cm_tau})
rout outp outn 1
brb rb vss v = 0.5 + {rb_error} + {rb_ring} * sin(2 * pi * time / 10u)
bd d vss v = {d_level} * (time > {d_from}) * (time < {d_to})
bdout dout vss v = {dout_level} * (time > {dout_from}) * (time < {dout_to})
.ends channel

vvdd vdd 0 {vdd}
vvref vref 0 0.5
xchannel col vref clk rst byp dout vdd vddh vddd 0 channel
"""

GOOD = {
    "vdd": 0.9, "vddd": 1.2,
    "q_start": 3e-6, "q_period": 600e-9, "q_stop": 1, "q_gap": 1,
    "cm_final": 0.45, "cm_step": 0.15, "cm_start": 5e-6, "cm_tau": 3e-6,
    "vcm_final": 0.45, "vcm_step": 0, "vcm_start": 0, "vcm_tau": 1e-6,
    "sclk_gap": 1, "rb_error": 0, "rb_ring": 0,
    "d_level": 0, "d_from": 0, "d_to": 0,
    "dout_level": 0, "dout_from": 0, "dout_to": 0,
}


def measurement():
    text = DECK.read_text()
    return text[text.index(".csparam"):]


def run(standin=STANDIN, **changes):
    parameters = dict(GOOD, **changes)
    deck = "Beadle start-up measurement on a stand-in channel\n"
    deck += ".param " + " ".join(f"{name}={value}" for name, value in parameters.items()) + "\n"
    deck += standin + measurement()
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "deck.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, text=True,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = ([-+0-9.eE]+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


class KnownAnswers(unittest.TestCase):
    def test_settled_channel(self):
        figures = run()
        # first rising edge at 3 us plus half the 5 ns edge, counted from the ramp at 1 us
        self.assertAlmostEqual(figures["settle_ota_us"], 2.0025, places=3)
        self.assertAlmostEqual(figures["fosc_mhz"], 1 / 0.6, places=3)
        # the CM's window over 12 to 14 us is 10.6 mV off, the next one 5.5 mV
        self.assertAlmostEqual(figures["settle_cm_us"], 13, places=6)
        self.assertEqual(figures["settle_vcm_us"], 0)
        self.assertEqual(figures["settle_comp_us"], 0)
        self.assertEqual(figures["settle_bias_us"], 0)
        self.assertAlmostEqual(figures["settle_us"], 13, places=6)
        self.assertAlmostEqual(figures["cm_v"], 0.45, places=4)
        # instants from 0.5 us every 2 us, each with a whole period before the 60 us end
        self.assertEqual(figures["valid_instants"], 29)

    def test_slower_cm_settles_later(self):
        figures = run(cm_tau=6e-6)
        # 10.5 mV off over 20 to 22 us
        self.assertAlmostEqual(figures["settle_cm_us"], 21, places=6)

    def test_level_settling_at_25_us(self):
        # windows over 24 to 26 us and 26 to 28 us are 12.2 and 9.4 mV off the final one, and the
        # last 10 us move by 0.4 mV
        figures = run(cm_tau=8e-6)
        self.assertAlmostEqual(figures["settle_cm_us"], 25, places=6)
        self.assertAlmostEqual(figures["settle_us"], 25, places=6)

    def test_vcm_rising(self):
        figures = run(vcm_step=0.1, vcm_start=5e-6, vcm_tau=2e-6)
        # 38 mV off over 6 to 8 us, 14 mV over 8 to 10 us
        self.assertAlmostEqual(figures["settle_vcm_us"], 7, places=6)


class Worst(unittest.TestCase):
    def test_late_oscillation_wins(self):
        # one missing cycle of q at 19.8 us doubles a period, which ends at the edge at 20.4 us
        figures = run(q_gap=19.7e-6)
        self.assertAlmostEqual(figures["settle_ota_us"], 19.4025, places=3)
        self.assertAlmostEqual(figures["settle_us"], 19.4025, places=3)

    def test_late_cm_wins(self):
        figures = run(cm_start=15e-6)
        self.assertAlmostEqual(figures["settle_ota_us"], 2.0025, places=3)
        self.assertAlmostEqual(figures["settle_cm_us"], 23, places=6)
        self.assertAlmostEqual(figures["settle_us"], 23, places=6)


class Failures(unittest.TestCase):
    def test_cm_still_moving(self):
        figures = run(cm_tau=30e-6)
        self.assertEqual(figures["settle_cm_us"], 1000)
        self.assertEqual(figures["settle_us"], 1000)

    def test_oscillation_stops(self):
        figures = run(q_stop=35e-6)
        self.assertEqual(figures["settle_ota_us"], 1000)
        self.assertEqual(figures["settle_us"], 1000)

    def test_sampler_clock_misses_an_edge(self):
        # no sclk edge in the period after the instant at 24.5 us
        figures = run(sclk_gap=24.5e-6)
        self.assertAlmostEqual(figures["settle_comp_us"], 25.5025, places=3)
        self.assertEqual(figures["valid_instants"], 28)

    def test_decision_between_levels(self):
        figures = run(d_level=0.45, d_from=30e-6, d_to=30.7e-6)
        self.assertAlmostEqual(figures["settle_comp_us"], 31.5025, places=3)

    def test_level_shifter_output_between_levels(self):
        figures = run(dout_level=0.6, dout_from=30e-6, dout_to=30.7e-6)
        self.assertAlmostEqual(figures["settle_comp_us"], 31.5025, places=3)

    def test_decision_high_is_valid(self):
        figures = run(d_level=0.9, d_from=30e-6, dout_level=1.2, dout_from=30e-6, d_to=1, dout_to=1)
        self.assertEqual(figures["settle_comp_us"], 0)

    def test_bias_off_its_reference(self):
        figures = run(rb_error=0.02)
        self.assertEqual(figures["settle_bias_us"], 1000)

    def test_ringing_bias_ending_in_phase(self):
        # A 10 us ringing of 4 mV puts the last window in phase with the one 10 us earlier, while
        # the windows of the last 10 us spread over 7.1 mV, against a quarter of the 10 mV band.
        figures = run(rb_ring=4e-3)
        self.assertEqual(figures["settle_bias_us"], 1000)
        self.assertEqual(figures["settle_us"], 1000)

    def test_small_ringing_bias_holds(self):
        # 1 mV of ringing spreads the windows over 1.8 mV
        figures = run(rb_ring=1e-3)
        self.assertEqual(figures["settle_bias_us"], 0)

    def test_missing_level_fails(self):
        figures = run(standin=STANDIN.replace("bvcm vcm", "bvcm elsewhere"))
        self.assertEqual(figures["settle_vcm_us"], 1000)
        self.assertEqual(figures["settle_us"], 1000)

    def test_missing_oscillator_fails(self):
        figures = run(standin=STANDIN.replace("bq q", "bq elsewhere"))
        self.assertEqual(figures["settle_ota_us"], 1000)
        self.assertEqual(figures["settle_us"], 1000)

    def test_missing_decision_fails(self):
        figures = run(standin=STANDIN.replace("bd d", "bd elsewhere"))
        self.assertEqual(figures["settle_comp_us"], 1000)
        self.assertEqual(figures["valid_instants"], 0)

    def test_missing_sampler_clock_fails(self):
        figures = run(standin=STANDIN.replace("bsclk sclk", "bsclk elsewhere"))
        self.assertEqual(figures["settle_comp_us"], 1000)

if __name__ == "__main__":
    unittest.main()
