# ---------------------------------------------------------------------------
# test_noise_shares.py  Noise-share split on listings of known content
# ---------------------------------------------------------------------------
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import noise_shares  # noqa: E402


def listing(source, pair, mirror, total=1e-7, gain=10.0):
    """A one-point ngspice noise listing. Densities are output-referred, in V/rtHz."""
    return "\n".join([
        "frequency = 1.0000000000e+06",
        f"inoise_spectrum = {total / gain:.10e}",
        f"onoise_n.xdut.xinput.xmp1.nsg13_hv_pmos = {pair:.10e}",
        "onoise_n.xdut.xinput.xmp1.nsg13_hv_pmos_flicker = 0.0000000000e+00",
        f"onoise_n.xdut.xinput.xmp1.nsg13_hv_pmos_idid = {pair:.10e}",
        f"onoise_n.xdut.xsumming.xmps1.nsg13_hv_pmos = {mirror:.10e}",
        f"onoise_n.xdut.xsumming.xmps1.nsg13_hv_pmos_idid = {mirror:.10e}",
        f"onoise_n.xdut.xbias.xr1.nr1 = 0.0000000000e+00",
        "onoise_n.xdut.xbias.xr1.nr1_body thermal noise = 0.0000000000e+00",
        f"onoise_rsrc = {source:.10e}",
        f"onoise_rsrc_thermal = {source:.10e}",
        f"onoise_spectrum = {total:.10e}",
        "",
    ])


class NoiseSharesTest(unittest.TestCase):

    def split(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "noise_devices.txt"
            path.write_text(text)
            return noise_shares.shares(noise_shares.read_densities(path))

    def test_known_shares(self):
        # 9 + 16 + 75 percent of (1e-7)^2
        blocks, devices, total = self.split(listing(3e-8, 4e-8, 75 ** 0.5 * 1e-8))
        self.assertEqual([block for _, block in blocks], ["xsumming", "xinput", "bench", "xbias"])
        self.assertAlmostEqual(dict((b, s) for s, b in blocks)["xsumming"], 75.0, places=6)
        self.assertAlmostEqual(dict((b, s) for s, b in blocks)["xinput"], 16.0, places=6)
        self.assertAlmostEqual(dict((b, s) for s, b in blocks)["bench"], 9.0, places=6)
        self.assertEqual(devices[0][1], "xdut.xsumming.xmps1")
        self.assertAlmostEqual(total, 1e-8, delta=1e-14)

    def test_largest_first_either_way(self):
        blocks, _, _ = self.split(listing(3e-8, 75 ** 0.5 * 1e-8, 4e-8))
        self.assertEqual(blocks[0][1], "xinput")
        self.assertAlmostEqual(blocks[0][0], 75.0, places=6)

    def test_missing_listing_fails(self):
        with self.assertRaises(noise_shares.NoiseError):
            noise_shares.read_densities("/nonexistent/noise_devices.txt")

    def test_garbled_line_fails(self):
        with self.assertRaises(noise_shares.NoiseError):
            self.split(listing(3e-8, 4e-8, 75 ** 0.5 * 1e-8) + "onoise_rx = 1.0e-9 V\n")
        with self.assertRaises(noise_shares.NoiseError):
            self.split(listing(3e-8, 4e-8, 75 ** 0.5 * 1e-8).replace("onoise_rsrc_thermal = ", "onoise_rsrc_thermal : "))

    def test_missing_total_fails(self):
        text = "\n".join(line for line in listing(3e-8, 4e-8, 75 ** 0.5 * 1e-8).splitlines() if not line.startswith("inoise"))
        with self.assertRaises(noise_shares.NoiseError):
            self.split(text)

    def test_elements_that_miss_the_total_fail(self):
        with self.assertRaises(noise_shares.NoiseError):
            self.split(listing(3e-8, 4e-8, 4e-8))


if __name__ == "__main__":
    unittest.main()
