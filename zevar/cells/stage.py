# ---------------------------------------------------------------------------
#  stage.py                benches of a cell run into its record
# ---------------------------------------------------------------------------

import hashlib
import json
from pathlib import Path

from zevar import config as configuration
from zevar.cells import bench, record
from zevar.cells.bench import CellError
from zevar.jobs import Job
from zevar.kit import section_digest

GENERATOR = "zevar cells (zevar.cells.stage)"


def _sha256(data):
    return hashlib.sha256(data).hexdigest()


# ===========================================================================
#  Stage
# ===========================================================================

def config_digest(config, cell, corner):
    # the part of the configuration that the cell record follows
    part = {"cells": config["cells"], "cell": configuration.cell(config, cell),
            "temp_c": configuration.corner(config, corner)["temp_c"], "vdd": config["vdd"],
            "section": config["section_nominal"]}
    return _sha256(json.dumps(part, sort_keys=True, separators=(",", ":")).encode())


class Stage:
    # cell, corner and conditions that every bench of the cell shares
    def __init__(self, config, kit, models_dir, cell, corner):
        self.config = config
        self.part = config["cells"]
        self.entry = configuration.cell(config, cell)
        self.kit, self.models_dir = kit, Path(models_dir)
        self.cell, self.corner = cell, corner
        self.pins = {"clock": self.entry["clock"], "data": self.entry["data"],
                     "output": self.entry["output"]}
        self.temp_c = configuration.corner(config, corner)["temp_c"]
        self.vdd, self.section = config["vdd"], config["section_nominal"]
        self.name = f"{cell}/{corner}"
        self.digests = {}

    def conditions(self):
        # arguments of a job that simulates the cell on the kit
        return dict(kit=self.kit.name, pdk_root=str(self.kit.root.parent),
                    netlists=self.kit.netlists, cell=self.cell, pins=self.pins,
                    temp_c=self.temp_c, vdd=self.vdd, section=self.section, corner=self.corner)

    def inputs(self, served):
        # Keys the cache of a bench's jobs to the netlist, every file of the
        # kit's model section and the code and template of its decks.
        if served.name not in self.digests:
            sha = hashlib.sha256(self.kit.cell_subckt(self.cell).encode())
            sha.update(section_digest(self.kit, self.section).encode())
            for path in (served.template, *served.sources, Path(__file__)):
                sha.update(Path(path).read_bytes())
            self.digests[served.name] = sha.hexdigest()
        return self.digests[served.name]

    def record_inputs(self, served):
        # what the record is built from, for the Liberty to name
        devices = sorted({transistor.device for transistor in self.kit.transistors(self.cell)})
        models = {}
        for device in devices:
            path = self.models_dir / f"{device}.toml"
            if not path.is_file():
                raise CellError(f"device model {path} is missing")
            models[path.name] = _sha256(path.read_bytes())
        netlist = Path(self.kit.netlist_path(self.cell))
        benches = {}
        for bench_entry in served:
            sha = hashlib.sha256()
            for path in (bench_entry.template, *bench_entry.sources):
                sha.update(Path(path).read_bytes())
            benches[bench_entry.name] = sha.hexdigest()
        found = {
            "benches": benches,
            "config":  {"cells": config_digest(self.config, self.cell, self.corner)},
            "kit":     {f"{self.kit.name}:section {self.section}":
                        section_digest(self.kit, self.section)},
            "models":  models,
            "netlist": {netlist.as_posix(): _sha256(netlist.read_bytes())},
        }
        # a cell of ideal parts reads no device model
        return {kind: entries for kind, entries in found.items() if entries}

    def job(self, served, label, function, arguments, simulations=1):
        return Job("cells", f"{self.name}/{label}", function,
                   dict(arguments, inputs=self.inputs(served)), simulations=simulations)


def build(config, kit, models_dir, out_dir, cell, corner):
    stage = Stage(config, kit, models_dir, cell, corner)
    fields = dict(generator=GENERATOR, cell=cell, corner=corner, kit=kit.name,
                  section=stage.section, temp_c=stage.temp_c, vdd=stage.vdd)
    known = record.keys(record.CellRecord)
    benches = bench.for_cell(stage.entry)
    fields["inputs"] = stage.record_inputs([served for served, _ in benches])
    for served, arc in benches:
        found = served.run(stage, arc)
        foreign = [name for name in found if name not in known]
        if foreign:
            raise CellError(f"bench {served.name} fills {', '.join(foreign)}, which the cell "
                            f"record does not hold")
        twice = [name for name in found if name in fields]
        if twice:
            raise CellError(f"bench {served.name} fills {', '.join(twice)} of {cell}, "
                            f"filled already")
        fields.update(found)
    made = record.CellRecord(**fields)
    target = record.write(made, out_dir)
    print(f"wrote {target}", flush=True)
    return made
