# ---------------------------------------------------------------------------
#  cards.py                model cards, bins, draws and fixed copies
# ---------------------------------------------------------------------------

import functools
import re
from dataclasses import dataclass
from pathlib import Path

from zevar.kit import Kit, KitError, kit_files, section_text
from zevar.kit.handles import DRAW_HANDLE
from zevar.kit.text import SWITCHED_DRAW, UNIT_DRAW, Scope, assignments, evaluate, statements

# round-off margin of bin boxes
EDGE = 1e-9


@dataclass(frozen=True)
class KitDraw:
    target: str        # kit parameter the draw moves (delvto, vth0, toxe, voff)
    where: str         # "instance" or "model"
    source: str        # assignment that holds the AGAUSS term
    handle: str        # Zevar handle that stands for it


# ===========================================================================
#  Device text
# ===========================================================================

class DeviceText:
    def __init__(self, kit, section, device):
        self.device = device
        self.section = section

        # parameters and the device subcircuit
        global_raw = {}
        for line in section_text(kit.models_lib, section).splitlines():
            if line.strip().lower().startswith(".param"):
                global_raw.update(assignments(line.strip()[6:]))
        subckt = None
        for path in kit_files(kit, section, device):
            text = path.read_text(errors="replace")
            match = re.search(rf"^\s*\.subckt\s+{re.escape(device)}\s.*?^\s*\.ends\b[^\n]*",
                              text, re.M | re.S | re.I)
            if match:
                subckt = match.group(0)
            else:
                for statement in statements(text):
                    if statement.lower().startswith(".param"):
                        global_raw.update(assignments(statement[6:]))
        if subckt is None:
            raise KitError(f"no .subckt {device} in the files of section {section}")
        self.global_raw = global_raw
        self.subckt = subckt

        # subcircuit parameters, cards, transistor line
        self.local_raw = {}
        self.instance_raw = {}
        self.model_reference = None
        self.cards = []               # (name, assignments) in order of definition
        body = statements(subckt)
        self.local_raw.update(assignments(" ".join(body[0].split()[2:])))
        for statement in body[1:]:
            word = statement.split()[0].lower()
            if word == ".param":
                self.local_raw.update(assignments(statement[6:]))
            elif word == ".model":
                fields = statement.split()
                self.cards.append((fields[1].lower(), assignments(" ".join(fields[3:]))))
            elif word.startswith("m") and self.model_reference is None:
                fields = statement.split()
                self.model_reference = fields[5].lower()
                self.instance_raw = assignments(" ".join(fields[6:]))
        if self.model_reference is None:
            raise KitError(f"{device} subcircuit has no transistor line")

    # bins in order of definition
    def bins(self):
        result = []
        for name, values in self.cards:
            if self.is_bin(name):
                try:
                    bounds = [float(values[key]) for key in ("lmin", "lmax", "wmin", "wmax")]
                except (KeyError, ValueError) as error:
                    raise KitError(f"model card {name} of {self.device} has no plain bin "
                                   "bounds") from error
                result.append((name, *bounds))
        if not result:
            raise KitError(f"no model card {self.model_reference} in {self.device}")
        return result

    def is_bin(self, name):
        return name == self.model_reference or name.startswith(self.model_reference + ".")

    def model_bin(self, w_um, l_um):
        # ngspice takes the last defined card whose closed box holds the size,
        # so a size on the edge of two bins takes the later one.
        l_m, w_m = l_um * 1e-6, w_um * 1e-6
        inside = [name for name, l_min, l_max, w_min, w_max in self.bins()
                  if l_min * (1 - EDGE) <= l_m <= l_max * (1 + EDGE)
                  and w_min * (1 - EDGE) <= w_m <= w_max * (1 + EDGE)]
        if not inside:
            raise KitError(f"no model bin of {self.device} holds W {w_um} um L {l_um} um")
        return inside[-1]

    def card(self, name):
        for card_name, values in self.cards:
            if card_name == name:
                return values
        raise KitError(f"no model card {name} in {self.device}")

    # nominal card values
    def draws_mismatch(self):
        switch = self.global_raw.get("mc_mm_switch", "0")
        return evaluate(switch, Scope(self.global_raw), 0.0) != 0

    def card_value(self, parameter, w_um, l_um):
        # in the bin ngspice takes
        if self.draws_mismatch():
            raise KitError(f"section {self.section} draws mismatch, so a model card has no "
                           "single base value to step from")
        name = self.model_bin(w_um, l_um)
        values = self.card(name)
        if parameter.lower() not in values:
            raise KitError(f"{self.device} has no {parameter} in its bin {name} for "
                           f"W {w_um} L {l_um}")
        return evaluate(values[parameter.lower()], self.scope(w_um, l_um, switch=0.0), 0.0)

    # kit Monte Carlo draws
    def draws(self):
        # instance draws, direct or local
        found = []
        local_draws = [name for name, text in self.local_raw.items() if UNIT_DRAW.search(text)]
        for target, text in self.instance_raw.items():
            if UNIT_DRAW.search(text):
                found.append(KitDraw(target, "instance", target, self.draw_handle(target)))
            for name in local_draws:
                if re.search(rf"\b{name}\b", text, re.I):
                    found.append(KitDraw(target, "instance", name, self.draw_handle(target)))
        # card draws
        seen = {draw.target for draw in found}
        for card_name, values in self.cards:
            if not self.is_bin(card_name):
                continue
            for target, text in values.items():
                if UNIT_DRAW.search(text) and target not in seen:
                    found.append(KitDraw(target, "model", target, self.draw_handle(target)))
                    seen.add(target)
        if not found:
            raise KitError(f"{self.device} has no mismatch draw in section {self.section}")
        return found

    def draw_handle(self, target):
        if target not in DRAW_HANDLE:
            raise KitError(f"{self.device} draws {target}, which no Zevar handle stands for")
        return DRAW_HANDLE[target]

    def scope(self, w_um, l_um, switch=1.0):
        # switch on for draws only
        section = Scope(self.global_raw, fixed={"mc_mm_switch": switch})
        return Scope(self.local_raw, section,
                     fixed={"l": l_um, "w": w_um, "mult": 1.0, "nf": 1.0})

    def sigma(self, draw, w_um, l_um):
        # The kit's sigma is the value at a unit draw less the value at none,
        # because every kit expression is linear in its draw.
        scope = self.scope(w_um, l_um)
        if draw.where == "instance":
            text = self.instance_raw[draw.target]
        else:
            text = self.card(self.model_bin(w_um, l_um))[draw.target]
        trail = {"stack": [], "draws": 0}
        high = evaluate(text, scope, 1.0, trail)
        if trail["draws"] != 1:
            raise KitError(f"{self.device} {draw.target} holds {trail['draws']} unit draws, "
                           "expected one")
        low = evaluate(text, scope, 0.0)
        return abs(high - low)

    # copies with one draw fixed
    def fixed_copy(self, draw, name, value):
        # The kit's subcircuit renamed, with this draw's AGAUSS term set to a
        # fixed number; the other draws keep MC_MM_SWITCH, which is 0 in tt.
        # the draw's terms
        lines = self.subckt.splitlines()
        changed = 0
        pattern = re.compile(rf"(\b{re.escape(draw.source)}\s*=\s*\{{)([^{{}}]*)(\}})", re.I)
        for index, line in enumerate(lines):
            def fix(match):
                nonlocal changed
                inner, count = SWITCHED_DRAW.subn(f"({value!r})", match.group(2))
                changed += count
                return match.group(1) + inner + match.group(3)
            lines[index] = pattern.sub(fix, line)
        if changed == 0:
            raise KitError(f"no MC_MM_SWITCH*AGAUSS term found for {draw.source} of {self.device}")
        # subcircuit renamed
        text = "\n".join(lines)
        text = re.sub(rf"^(\s*\.subckt\s+){re.escape(self.device)}\b", rf"\g<1>{name}", text,
                      count=1, flags=re.M | re.I)
        text = re.sub(rf"^(\s*\.ends\s+){re.escape(self.device)}\b", rf"\g<1>{name}", text,
                      count=1, flags=re.M | re.I)
        return text + "\n"


# ===========================================================================
#  Shared readers
# ===========================================================================

@functools.lru_cache(maxsize=None)
def _cached_device_text(root, name, section, device):
    return DeviceText(Kit(name, pdk_root=str(Path(root).parent)), section, device)


def device_text(kit, section, device):
    return _cached_device_text(str(kit.root), kit.name, section, device)
