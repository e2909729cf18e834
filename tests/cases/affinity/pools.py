import json
import sys

from tahsize import affinity, devices, extraction, study


class Taken(Exception):
    pass


def pool(workers):
    raise Taken(workers)


def taken(module, call):
    """The worker count of the module's pool, which is stopped as it starts."""
    module.ThreadPoolExecutor = pool
    try:
        call()
    except Taken as found:
        return found.args[0]
    raise SystemExit(f"{module.__name__} started no pool")


root = sys.argv[1]
print(json.dumps({
    "workers": affinity.workers(),
    "devices": taken(devices, lambda: devices.run_all(root, "case")),
    "study": taken(study, lambda: study.run_all(root, "case", ["case"])),
    "extraction": taken(extraction, lambda: extraction.run(root, "case", ["ss_m40"])),
    "asked": taken(study, lambda: study.run_all(root, "case", ["case"], workers=3)),
}))
