"""One error type for every user-facing failure: the CLI prints its message on one line and exits 2."""


class HushwireError(Exception):
    """Bad input or a failed external run. The message names the file, field or option."""


class SpiceError(HushwireError):
    """ngspice failed: carries the deck path and ngspice's own message."""

    def __init__(self, deck, message):
        self.deck = str(deck)
        self.spice_message = message.strip()
        super().__init__(f"ngspice failed on {self.deck}: {self.spice_message}")

    def __reduce__(self):  # picklable across a ProcessPoolExecutor
        return (SpiceError, (self.deck, self.spice_message))
