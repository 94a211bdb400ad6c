from pathlib import Path

from almsi.ngspice import bench_deck, run_deck

HERE = Path(__file__).parent
BROKEN = "trial_0002"           # its runs meet a cell that does not exist
SLOW = "trial_0005"             # its runs take far longer than the bench's time-out


def measure(corner, netlist, folder, kit, timeout_s):
    folder = Path(folder)
    deck = bench_deck(HERE / "tiny_op.sp", corner, kit, netlist)
    if BROKEN in folder.parts:
        deck = deck.replace(".control", "xbroken out vss nosuchcell\n.control", 1)
    if SLOW in folder.parts:
        deck = deck.replace("op\n", "tran 1p 1 0 1p\nop\n", 1)
    return [run_deck(deck, folder.parent, folder.name, timeout_s, kit=kit)]


def slow(corner, netlist, folder, kit, timeout_s):
    """Every run takes far longer than a test waits, so a test can stop the command while they run."""
    folder = Path(folder)
    deck = bench_deck(HERE / "tiny_op.sp", corner, kit, netlist).replace("op\n", "tran 1p 1 0 1p\nop\n", 1)
    return [run_deck(deck, folder.parent, folder.name, timeout_s, kit=kit)]
