"""Known-answer tests of the parallel PRBS7 checker (rtl/prbs7_check.sv), in Icarus.

The bench tests/cases/tb_prbs7_check.sv applies a stream of 16-bit words
(written here, bit 0 the earliest) and prints the lock flag, the word after
which it first locked, the number of lock losses and the error count.  The
streams: PRBS7 (x^7 + x^6 + 1, s[n] = s[n-7] ^ s[n-6]) at every one of its 127
phases; the same with exactly k bits flipped after lock (1; 5 in one word;
5 spread over words), so that each flip must count once; streams that are not
PRBS7 (PRBS9, the mirror polynomial x^7 + x + 1, all zeros, all ones,
alternating bits), on which it must never lock; a long run of spread errors
on a narrow counter, which must saturate; a clear; a stream that turns to
zeros after lock, which must drop the lock.  A missing tool, a compile
failure, a missing or garbled stimulus file fail the test.
"""
import shutil
import subprocess
import unittest
from pathlib import Path

from tests.tempdir import TempDirCase

ROOT = Path(__file__).resolve().parents[1]
TB = ROOT / "tests" / "cases" / "tb_prbs7_check.sv"
RTL = ROOT / "rtl" / "prbs7_check.sv"
LOCK_WORDS = 8      # the checker's default: good words in a row to lock


def compile_tb(folder, cnt_w=32):
    """Compile the bench into folder; returns the vvp file.  Raises AssertionError on failure."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise AssertionError(f"{tool} is not on PATH")
    exe = Path(folder) / f"tb_prbs7_check_{cnt_w}.vvp"
    r = subprocess.run(["iverilog", "-g2012", "-o", str(exe), "-s", "tb_prbs7_check",
                        f"-Ptb_prbs7_check.CNT_W={cnt_w}", str(TB), str(RTL)],
                       capture_output=True, text=True)
    if r.returncode != 0 or not exe.is_file():
        raise AssertionError(f"iverilog failed ({r.returncode}):\n{r.stdout}{r.stderr}")
    return exe


def run_tb(exe, stim, clear_at=None):
    """Run the bench on a stimulus file; returns the RESULT fields as ints.  Raises on any failure."""
    cmd = ["vvp", "-n", str(exe), f"+stim={stim}"]
    if clear_at is not None:
        cmd.append(f"+clear={clear_at}")
    r = subprocess.run(cmd, capture_output=True, text=True, timeout=60)
    lines = [ln for ln in r.stdout.splitlines() if ln.startswith("RESULT ")]
    if r.returncode != 0 or len(lines) != 1:
        raise RuntimeError(f"tb_prbs7_check failed ({r.returncode}):\n{r.stdout}{r.stderr}")
    tok = lines[0].split()[1:]
    return {k: int(v) for k, v in zip(tok[0::2], tok[1::2])}


def lfsr_bits(n, taps, order, seed=None):
    """n bits of s[k] = XOR of s[k - t] over taps, from `order` seed bits (all ones by default)."""
    s = list(seed) if seed else [1] * order
    while len(s) < n + order:
        b = 0
        for t in taps:
            b ^= s[-t]
        s.append(b)
    return s[order:order + n]


def prbs7_bits(n, phase=0):
    """PRBS7, s[k] = s[k-7] ^ s[k-6], starting `phase` bits into its period."""
    return lfsr_bits(n + phase, (7, 6), 7)[phase:]


def words_of(bits):
    """16-bit words, bit 0 the earliest."""
    return [sum(b << i for i, b in enumerate(bits[16 * w:16 * w + 16])) for w in range(len(bits) // 16)]


def write_words(path, words):
    Path(path).write_text(f"{len(words)}\n" + "\n".join(f"{w:04x}" for w in words) + "\n")
    return path


class Prbs7Check(TempDirCase):
    def setUp(self):
        super().setUp()
        self.exe = compile_tb(self.dir)

    def run_words(self, words, name="stim.txt", clear_at=None):
        return run_tb(self.exe, write_words(self.dir / name, words), clear_at)

    def test_locks_at_every_phase(self):
        for phase in range(127):
            with self.subTest(phase=phase):
                r = self.run_words(words_of(prbs7_bits(16 * 40, phase)), f"p{phase}.txt")
                self.assertEqual(r["lock"], 1)
                # LOCK_WORDS good words in a row: the first word has no history, so one more
                self.assertIn(r["first_lock"], (LOCK_WORDS - 1, LOCK_WORDS))
                self.assertEqual((r["drops"], r["errors"]), (0, 0))

    def flipped(self, positions, nwords=60, phase=11):
        """A clean PRBS7 stream with the bits at `positions` (bit indices) flipped."""
        bits = prbs7_bits(16 * nwords, phase)
        for p in positions:
            bits[p] ^= 1
        return words_of(bits)

    def test_one_error(self):
        r = self.run_words(self.flipped([16 * 20 + 5]))
        self.assertEqual((r["lock"], r["drops"], r["errors"]), (1, 0, 1))

    def test_five_errors_in_one_word(self):
        r = self.run_words(self.flipped([16 * 25 + i for i in (0, 3, 7, 8, 15)]))
        self.assertEqual((r["lock"], r["drops"], r["errors"]), (1, 0, 5))

    def test_five_errors_spread_over_words(self):
        # words 20, 22, 25, 31, 40; bit 0 and bit 15 included (the word edges of the recursion)
        pos = [16 * 20 + 0, 16 * 22 + 15, 16 * 25 + 6, 16 * 31 + 9, 16 * 40 + 13]
        r = self.run_words(self.flipped(pos))
        self.assertEqual((r["lock"], r["drops"], r["errors"]), (1, 0, 5))

    def test_errors_before_lock_do_not_count(self):
        # a flip in word 2 delays the lock; only the flip after lock counts
        r = self.run_words(self.flipped([16 * 2 + 4, 16 * 30 + 4]))
        self.assertEqual(r["lock"], 1)
        self.assertGreater(r["first_lock"], LOCK_WORDS)
        self.assertEqual(r["errors"], 1)

    def test_no_lock_on_prbs9(self):
        r = self.run_words(words_of(lfsr_bits(16 * 200, (9, 5), 9)))
        self.assertEqual((r["lock"], r["first_lock"], r["errors"]), (0, -1, 0))

    def test_no_lock_on_mirror_polynomial(self):
        # x^7 + x + 1: s[k] = s[k-7] ^ s[k-1], the reversed taps
        r = self.run_words(words_of(lfsr_bits(16 * 200, (7, 1), 7)))
        self.assertEqual((r["lock"], r["first_lock"]), (0, -1))

    def test_no_lock_on_constants_and_alternation(self):
        for name, w in (("zeros", 0x0000), ("ones", 0xFFFF), ("alt", 0x5555)):
            with self.subTest(stream=name):
                r = self.run_words([w] * 100, f"{name}.txt")
                self.assertEqual((r["lock"], r["first_lock"]), (0, -1))

    def test_clear(self):
        # 3 errors, then clear at word 40, then 2 errors: 2 remain
        pos = [16 * 20 + 1, 16 * 24 + 2, 16 * 28 + 3, 16 * 46 + 4, 16 * 52 + 5]
        r = self.run_words(self.flipped(pos), clear_at=40)
        self.assertEqual((r["lock"], r["errors"]), (1, 2))

    def test_drops_lock_when_the_stream_stops(self):
        words = words_of(prbs7_bits(16 * 30, 3)) + [0x0000] * 10
        r = self.run_words(words)
        self.assertEqual((r["lock"], r["drops"]), (0, 1))
        self.assertGreaterEqual(r["first_lock"], 0)

    def test_missing_stimulus_fails(self):
        with self.assertRaisesRegex(RuntimeError, "cannot open"):
            run_tb(self.exe, self.dir / "no_such_file.txt")

    def test_garbled_stimulus_fails(self):
        p = self.dir / "garbled.txt"
        p.write_text("3\n0000\nxyzq\n0000\n")
        with self.assertRaisesRegex(RuntimeError, "word 1 of 3 is missing or not hex"):
            run_tb(self.exe, p)


class Prbs7CheckSaturates(TempDirCase):
    def test_saturates_at_all_ones(self):
        exe = compile_tb(self.dir, cnt_w=8)
        # 300 single-bit errors, one in every other word after lock: the lock holds
        nwords = 20 + 600 + 4
        bits = prbs7_bits(16 * nwords, 5)
        for e in range(300):
            bits[16 * (20 + 2 * e) + (e % 16)] ^= 1
        r = run_tb(exe, write_words(self.dir / "sat.txt", words_of(bits)))
        self.assertEqual((r["lock"], r["drops"], r["errors"]), (1, 0, 255))


if __name__ == "__main__":
    unittest.main()
