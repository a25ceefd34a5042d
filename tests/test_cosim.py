# Co-simulation bench on a stand-in reference

import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from ossira.spice import parse_figures  # noqa: E402

BENCH = ROOT / "benches" / "cosim.sp"
STAND_IN = ROOT / "tests" / "cases" / "cosim_stand_in.sp"
SOURCES = [ROOT / "tb" / "cosim_top.sv", ROOT / "rtl" / "trim_reg.sv"]

# Known answers of the stand-in: 1.25% steps and a 4.2 range divisor
RESET_UA = 20.0
WRITTEN_STEPS = 16 * 1.25
DOWN_RATIO_PCT = 100 * (4 * (1 - 16 * 0.0125) / 4.2 / 0.84 - 1)

# Clock of the register: 10 MHz bursts on the grid of a clock started at 10 us
VCCD = 1.8
PERIOD = 100e-9
EDGE = 1e-9
GRID_START = 10e-6
BURST_CYCLES = 5
RESET_RELEASE = 12.0005e-6


def run_bench(folder, library="ivlng"):
    """Run the bench's deck with the stand-ins in place of the kit and the cells."""
    for tool in ("ngspice", "iverilog"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")

    # Compile the register into the run folder
    print(f"compiling the trim register into {folder}")
    subprocess.run(
        ["iverilog", "-g2012", "-s", "cosim_top", "-o", "trim_register.vvp", *map(str, SOURCES)],
        cwd=folder,
        check=True,
        timeout=60,
    )

    # Swap the cells for the stand-ins and point d_cosim at the run folder
    deck = BENCH.read_text()
    deck = deck.replace(".include cells/ossira.spice", f".include {STAND_IN}\n.param vdd=3.3 vccd=1.8")
    deck = deck.replace(".include benches/lanes.inc", f".include {ROOT / 'benches' / 'lanes.inc'}")
    deck, count = re.subn(r'sim_args=\["\$ROOT/[^"]+"\]', 'sim_args=["./trim_register.vvp"]', deck)
    assert count == 1
    deck = deck.replace('simulation="ivlng"', f'simulation="{library}"')

    # Write the bus waveforms beside the log
    deck, count = re.subn(r"^save ", "save v(clock) v(write) v(reset_n) ", deck, flags=re.MULTILINE)
    assert count == 1
    deck, count = re.subn(
        r"^(tran .*)$",
        r"\1\nset wr_singlescale\nwrdata bus.txt v(clock) v(write) v(reset_n)",
        deck,
        flags=re.MULTILINE,
    )
    assert count == 1
    (folder / "run.sp").write_text(deck)

    print(f"running {BENCH.name} on {STAND_IN.name} with {library}")
    result = subprocess.run(
        ["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300
    )
    (folder / "run.log").write_text(result.stdout + result.stderr)
    return result


def read_bus(path):
    """Read time, clock, write and reset_n columns from wrdata's table."""
    columns = [[], [], [], []]
    for line in path.read_text().splitlines():
        values = line.split()
        if len(values) != 4:
            continue
        for column, value in zip(columns, values):
            column.append(float(value))
    assert len(columns[0]) > 100, f"{path} holds too few points"
    return columns


def crossings(time, wave, level, rising=True):
    """Interpolated times at which a wave passes a level in one direction."""
    found = []
    for index in range(1, len(time)):
        before, after = wave[index - 1], wave[index]
        if (before < level <= after) if rising else (before > level >= after):
            fraction = (level - before) / (after - before)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def value_at(time, wave, moment):
    """Linear interpolation of a wave at one moment."""
    for index in range(1, len(time)):
        if time[index] >= moment:
            fraction = (moment - time[index - 1]) / (time[index] - time[index - 1])
            return wave[index - 1] + fraction * (wave[index] - wave[index - 1])
    raise AssertionError(f"no point at {moment}")


def split_bursts(edges):
    """Group clock edges that lie less than two periods apart."""
    bursts = [[edges[0]]]
    for edge in edges[1:]:
        if edge - bursts[-1][-1] < 2 * PERIOD:
            bursts[-1].append(edge)
        else:
            bursts.append([edge])
    return bursts


@pytest.fixture(scope="module")
def stand_in_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cosim")
    result = run_bench(folder)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.fixture(scope="module")
def stand_in_run(stand_in_folder):
    return (stand_in_folder / "run.log").read_text()


@pytest.fixture(scope="module")
def bus(stand_in_folder):
    return read_bus(stand_in_folder / "bus.txt")


@pytest.fixture(scope="module")
def clock_edges(bus):
    time, clock, _, _ = bus
    rising = crossings(time, clock, VCCD / 2)
    falling = crossings(time, clock, VCCD / 2, rising=False)
    print(f"clock: {len(rising)} rising and {len(falling)} falling edges")
    return rising, falling


def test_reset_reads_code_zero(stand_in_run):
    figures = parse_figures(stand_in_run)
    assert figures["reset_ua"] == pytest.approx(RESET_UA, rel=1e-4)


def test_written_code_reaches_the_output(stand_in_run):
    figures = parse_figures(stand_in_run)
    print(f"written_steps = {figures['written_steps']}")
    assert figures["written_steps"] == pytest.approx(WRITTEN_STEPS, abs=0.01)


def test_sign_and_range_reach_the_output(stand_in_run):
    figures = parse_figures(stand_in_run)
    print(f"down_ratio_pct = {figures['down_ratio_pct']}")
    assert figures["down_ratio_pct"] == pytest.approx(DOWN_RATIO_PCT, abs=0.01)


def test_pins_follow_the_register(stand_in_run):
    assert "Error" not in stand_in_run


def test_missing_library_fails(tmp_path):
    result = run_bench(tmp_path, library="ivlng_missing")
    assert "d_cosim failed to load" in result.stdout + result.stderr
    assert "Error: the pins do not follow" in result.stdout


def test_clock_runs_in_three_bursts(clock_edges):
    rising, falling = clock_edges
    bursts = split_bursts(rising)
    print("bursts from " + ", ".join(f"{burst[0] * 1e6:.4f} us" for burst in bursts))
    assert len(bursts) == 3
    assert [len(burst) for burst in bursts] == [BURST_CYCLES] * 3
    assert len(falling) == len(rising)


def test_clock_edges_sit_on_the_free_running_grid(clock_edges):
    rising, falling = clock_edges

    # Check each rising edge against a 10 MHz clock started at 10 us
    for edge in rising:
        cycles = (edge - GRID_START - EDGE / 2) / PERIOD
        assert abs(cycles - round(cycles)) * PERIOD < 1e-12, f"rising edge at {edge}"

    # Check the 50 ns high time
    for up, down in zip(rising, falling):
        assert down - up == pytest.approx(PERIOD / 2, abs=1e-12)


def test_clock_edges_take_1_ns(bus, clock_edges):
    time, clock, _, _ = bus
    rising, falling = clock_edges
    starts = crossings(time, clock, 0.1 * VCCD)
    ends = crossings(time, clock, 0.9 * VCCD)
    assert len(starts) == len(ends) == len(rising)
    for start, end in zip(starts, ends):
        assert end - start == pytest.approx(0.8 * EDGE, abs=1e-12)
    starts = crossings(time, clock, 0.9 * VCCD, rising=False)
    ends = crossings(time, clock, 0.1 * VCCD, rising=False)
    assert len(starts) == len(ends) == len(falling)
    for start, end in zip(starts, ends):
        assert end - start == pytest.approx(0.8 * EDGE, abs=1e-12)


def test_clock_is_held_low_between_bursts(bus, clock_edges):
    time, clock, _, _ = bus
    rising, falling = clock_edges
    bursts = split_bursts(rising)
    last_fall = [max(edge for edge in falling if edge < burst[-1] + PERIOD) for burst in bursts]
    gaps = [(0, bursts[0][0] - EDGE)]
    gaps += [(last_fall[index] + EDGE, bursts[index + 1][0] - EDGE) for index in range(len(bursts) - 1)]
    gaps.append((last_fall[-1] + EDGE, time[-1]))
    for start, end in gaps:
        held = [value for moment, value in zip(time, clock) if start < moment < end]
        print(f"clock between {start * 1e6:.3f} and {end * 1e6:.3f} us: at most {max(held):.3g} V")
        assert max(held) < 1e-6


def test_bursts_cover_reset_and_writes(bus, clock_edges):
    time, _, write, reset_n = bus
    rising, _ = clock_edges
    bursts = split_bursts(rising)

    # Check that reset is released inside the first burst
    releases = crossings(time, reset_n, VCCD / 2)
    assert releases == [pytest.approx(RESET_RELEASE, abs=1e-12)]
    assert bursts[0][0] < releases[0] < bursts[0][-1]

    # Check that write is high for one rising edge in each later burst
    high = [[edge for edge in burst if value_at(time, write, edge) > VCCD / 2] for burst in bursts]
    print("edges with write high: " + ", ".join(f"{len(edges)}" for edges in high))
    assert [len(edges) for edges in high] == [0, 1, 1]
    for burst, edges in zip(bursts[1:], high[1:]):
        assert burst[0] < edges[0] < burst[-1]
    assert [edge * 1e6 for edges in high for edge in edges] == [
        pytest.approx(40.1005, abs=1e-6),
        pytest.approx(60.1005, abs=1e-6),
    ]

    # Check that write is low at its every other crossing of a burst edge
    for edge in rising:
        level = value_at(time, write, edge)
        assert level < 0.1 * VCCD or level > 0.9 * VCCD, f"write in transition at {edge}"
