"""APB master for the logic bench; signals change on the falling edge of clk."""

from cocotb.triggers import FallingEdge, Timer

CTRL = 0x00
NDIV = 0x04
DEPTH = 0x08
CODES = 0x0C
STATUS = 0x10
SEARCH = 0x14
MON_COUNT = 0x18
MON_CORR = 0x1C

ENABLE = 1 << 0
SPREAD = 1 << 1
DRIFT = 1 << 2
MANUAL = 1 << 3
IRQ_EN = 1 << 4
MON_START = 1 << 8

LOCKED = 1 << 0
LOCK_LOST = 1 << 1
CAL_FAIL = 1 << 2
ERROR = 1 << 3
MON_DONE = 1 << 4
MON_BUSY = 1 << 5

MAX_WAITS = 8


def ndiv(n):
    """NDIV word for a divide ratio n."""
    whole = int(n)
    return (whole << 24) | int(round((n - whole) * (1 << 24)))


class Apb:
    def __init__(self, dut):
        self.dut = dut
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0
        self.waits = 0

    async def _transfer(self, write, address, data):
        dut = self.dut
        await FallingEdge(dut.clk)
        dut.psel.value = 1
        dut.pwrite.value = int(write)
        dut.paddr.value = address
        dut.pwdata.value = data & 0xFFFFFFFF
        await FallingEdge(dut.clk)
        dut.penable.value = 1
        # sample the access phase before the rising edge that completes it
        self.waits = 0
        while True:
            await Timer(2, unit="ns")
            if int(dut.pready.value) == 1:
                break
            if self.waits == MAX_WAITS:
                raise RuntimeError(f"pready still low after {MAX_WAITS} wait states")
            self.waits += 1
            await FallingEdge(dut.clk)
        error = int(dut.pslverr.value)
        value = int(dut.prdata.value)
        await FallingEdge(dut.clk)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0
        return value, error

    async def write(self, address, data):
        """Returns pslverr; self.waits holds the wait states of the transfer."""
        return (await self._transfer(True, address, data))[1]

    async def read(self, address):
        """Returns (data, pslverr)."""
        return await self._transfer(False, address, 0)
