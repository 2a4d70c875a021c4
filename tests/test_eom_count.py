"""Known-answer tests of the mask-violation counter (rtl/eom_count.sv), in Icarus.

The bench tests/cases/tb_eom_count.sv takes a stream of 16-bit data words with
the two error slicers' 8 + 8 decisions (written here), gives one start pulse
with a bit count, and prints the two counts.  The words carry a random data
stream whose error decisions equal the even data bits, with violations
planted at known even bits: err_a and err_b in different numbers (3 and 7,
then 7 and 3), so that a swap of the two counters is caught; the odd data bits
differ from the error decisions, so that a comparison with an odd bit counts
and is caught; violations right after the last counted bit, so that a count
that runs past nbits (or stops at half of it) is caught.  A missing tool, a
compile failure, a missing or garbled stimulus file fail the test.
"""
import random
import shutil
import subprocess
import unittest
from pathlib import Path

from tests.tempdir import TempDirCase

ROOT = Path(__file__).resolve().parents[1]
TB = ROOT / "tests" / "cases" / "tb_eom_count.sv"
RTL = ROOT / "rtl" / "eom_count.sv"


def compile_tb(folder, count_w=16):
    """Compile the bench into folder; returns the vvp file.  Raises AssertionError on failure."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise AssertionError(f"{tool} is not on PATH")
    exe = Path(folder) / f"tb_eom_count_{count_w}.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-o", str(exe), "-s", "tb_eom_count",
                        f"-Ptb_eom_count.COUNT_W={count_w}", str(TB), str(RTL)],
                       capture_output=True, text=True)
    if r.returncode != 0 or not exe.is_file():
        raise AssertionError(f"iverilog failed ({r.returncode}):\n{r.stdout}{r.stderr}")
    return exe


def run_tb(exe, stim, nbits):
    """Run the bench on a stimulus file; returns the RESULT fields as ints.  Raises on any failure."""
    r = subprocess.run(["vvp", "-n", str(exe), f"+stim={stim}", f"+nbits={nbits}"],
                       capture_output=True, text=True, timeout=60)
    lines = [ln for ln in r.stdout.splitlines() if ln.startswith("RESULT ")]
    if r.returncode != 0 or len(lines) != 1:
        raise RuntimeError(f"tb_eom_count failed ({r.returncode}):\n{r.stdout}{r.stderr}")
    tok = lines[0].split()[1:]
    return {k: int(v) for k, v in zip(tok[0::2], tok[1::2])}


class Stream:
    """Words of a random data stream whose error decisions equal the even data bits."""

    def __init__(self, nwords, seed):
        rng = random.Random(seed)
        self.d = [rng.getrandbits(16) for _ in range(nwords)]
        # every odd bit the opposite of the even bit below it: a compare with an odd bit counts
        self.d = [self._odd_opposite(w) for w in self.d]
        self.ea = [self.even(w) for w in self.d]
        self.eb = [self.even(w) for w in self.d]

    @staticmethod
    def _odd_opposite(w):
        for k in range(8):
            e = (w >> (2 * k)) & 1
            w = (w & ~(1 << (2 * k + 1))) | ((1 - e) << (2 * k + 1))
        return w

    @staticmethod
    def even(w):
        return sum(((w >> (2 * k)) & 1) << k for k in range(8))

    def plant(self, which, even_bit):
        """A violation on err_a ('a') or err_b ('b') at even bit number even_bit of the stream."""
        wi, k = divmod(even_bit, 8)
        arr = self.ea if which == "a" else self.eb
        arr[wi] ^= 1 << k

    def write(self, path):
        words = [(b << 24) | (a << 16) | d for d, a, b in zip(self.d, self.ea, self.eb)]
        Path(path).write_text(f"{len(words)}\n" + "\n".join(f"{w:08x}" for w in words) + "\n")
        return path


class EomCount(TempDirCase):
    def setUp(self):
        super().setUp()
        self.exe = compile_tb(self.dir)

    def count(self, stream, nbits, name="stim.txt"):
        return run_tb(self.exe, stream.write(self.dir / name), nbits)

    def test_clean_stream_counts_zero(self):
        # the odd bits all differ from the error decisions: none of them may count
        r = self.count(Stream(40, 1), 256)
        self.assertEqual((r["count_a"], r["count_b"]), (0, 0))

    def test_three_and_seven(self):
        s = Stream(40, 2)
        for bit in (0, 77, 255):
            s.plant("a", bit)
        for bit in (1, 8, 15, 100, 101, 200, 254):
            s.plant("b", bit)
        r = self.count(s, 256)
        self.assertEqual((r["count_a"], r["count_b"]), (3, 7))
        self.assertEqual(r["cycles"], 256 // 8 + 1)
        self.assertEqual(r["held"], 1)

    def test_seven_and_three_other_order(self):
        s = Stream(40, 3)
        for bit in (2, 9, 16, 99, 130, 131, 253):
            s.plant("a", bit)
        for bit in (5, 128, 250):
            s.plant("b", bit)
        r = self.count(s, 256)
        self.assertEqual((r["count_a"], r["count_b"]), (7, 3))

    def test_violation_beside_an_odd_bit_does_not_count(self):
        # a word whose odd bits all equal the error decisions' complement, and
        # the error decisions equal to the even bits: zero; then the same word
        # with the error decisions equal to the odd bits: 8 each
        s = Stream(6, 4)
        s.d[0] = 0b1001100110011001   # even bits 1,0,1,0,1,0,1,0 (bit 0 first): odd bits 0,1,0,1,...
        s.ea[0] = s.eb[0] = Stream.even(s.d[0])
        s.d[1] = s.d[0]
        odd = sum(((s.d[1] >> (2 * k + 1)) & 1) << k for k in range(8))
        s.ea[1] = s.eb[1] = odd
        r = self.count(s, 16)
        self.assertEqual((r["count_a"], r["count_b"]), (8, 8))

    def test_stops_exactly_at_nbits(self):
        # nbits = 100: violations at even bits 48..99 count, at 100..111 and later must not
        s = Stream(40, 5)
        for bit in (48, 49, 60, 99):
            s.plant("a", bit)
        for bit in range(100, 112):
            s.plant("a", bit)
            s.plant("b", bit)
        s.plant("b", 0)
        for w in range(14, 40):        # every error decision after the count wrong
            s.ea[w] ^= 0xFF
            s.eb[w] ^= 0xFF
        r = self.count(s, 100)
        self.assertEqual((r["count_a"], r["count_b"]), (4, 1))
        self.assertEqual(r["cycles"], -(-100 // 8) + 1)
        self.assertEqual(r["held"], 1)

    def test_zero_bits(self):
        s = Stream(8, 6)
        for w in range(8):
            s.ea[w] ^= 0xFF
        r = self.count(s, 0)
        self.assertEqual((r["count_a"], r["count_b"]), (0, 0))

    def test_a_and_b_pairing_and_word_order(self):
        # violations only in the first even bit of each 16-bit word on err_a,
        # only in the last one on err_b: a reversed bit order within a word,
        # or ea/eb from the wrong half, would still count them but from
        # different words: with nbits ending mid-word, the counts tell.
        s = Stream(10, 7)
        for w in range(10):
            s.ea[w] ^= 0x01
            s.eb[w] ^= 0x80
        r = self.count(s, 8 * 9 + 4)       # 9 whole words and the first 4 even bits of the 10th
        self.assertEqual((r["count_a"], r["count_b"]), (10, 9))

    def test_missing_stimulus_fails(self):
        with self.assertRaisesRegex(RuntimeError, "cannot open"):
            run_tb(self.exe, self.dir / "no_such_file.txt", 256)

    def test_garbled_stimulus_fails(self):
        p = self.dir / "garbled.txt"
        p.write_text("4\n00000000\nqq\n00000000\n00000000\n")
        with self.assertRaisesRegex(RuntimeError, "word 1 of 4 is missing or not hex"):
            run_tb(self.exe, p, 32)

    def test_unknown_digit_fails(self):
        # the simulator's %h reads x and z as digits: the bench must refuse them
        p = self.dir / "xword.txt"
        p.write_text("2\n00000000\n00x00000\n")
        with self.assertRaisesRegex(RuntimeError, "word 1 of 2 is missing or not hex"):
            run_tb(self.exe, p, 16)

    def test_short_stimulus_fails(self):
        p = self.dir / "short.txt"
        p.write_text("4\n00000000\n00000000\n")
        with self.assertRaisesRegex(RuntimeError, "word 2 of 4 is missing"):
            run_tb(self.exe, p, 32)


class EomCountSaturates(TempDirCase):
    def test_saturates_at_all_ones(self):
        exe = compile_tb(self.dir, count_w=4)
        s = Stream(10, 8)
        for w in range(4):
            s.ea[w] ^= 0xFF                 # 32 violations on err_a
        s.eb[0] ^= 0x07                     # 3 on err_b
        r = run_tb(exe, s.write(self.dir / "sat.txt"), 80)
        self.assertEqual((r["count_a"], r["count_b"]), (15, 3))


if __name__ == "__main__":
    unittest.main()
