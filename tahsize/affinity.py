import os


def workers(asked=None):
    """The asked count of workers, else one for each core that this process may run on.

    os.cpu_count() counts the machine's cores, also those that taskset keeps the process off.
    """
    return asked or len(os.sched_getaffinity(0))
