import re

# ngspice 45 prints its errors as "Error: ..." or "ERROR: ...", a model's parameter check as
# "Fatal: ...", its own exit as "Fatal error in NGSPICE", and an analysis that gives up as
# "doAnalyses: TRAN:  Timestep too small", "tran simulation(s) aborted" or "Simulation interrupted
# due to error!". After an aborted analysis it goes on with the next command of the deck, and in
# batch mode a failed measure or let still ends with exit code 0, so the exit code is not enough.
FAILED = re.compile(r"^\s*(?:error|fatal)\b|simulation\(s\) aborted|simulation interrupted|timestep too small", re.I)


def failed_line(log):
    """The first line of an ngspice log that reports a failure, or None."""
    return next((line.strip() for line in log.splitlines() if FAILED.search(line)), None)
