"""Operating-point file of one corner (TOML), as the model bench writes it."""
from __future__ import annotations

import dataclasses
import math
import pathlib
import tomllib

# The kit's 1.8 V device flavours that a transistor may name
FLAVOURS = ("01v8", "01v8_lvt")
NODES = ("IN", "GCS", "GCG", "GCAS", "DCG", "X", "OUTP", "OUTN", "BLD", "VBN", "VBC", "VBS")
GROUND = "0"

SIGNAL_PATH = ("m_cg", "m_cgc", "m_cs", "m_l", "m_b")
BIAS = ("m_g", "m_s", "m_pg", "m_ps", "m_pd", "m_n", "m_r")

CORNER_KEYS = ("vdd_v", "temp_c", "frequency_hz")
SOURCE_KEYS = ("rs_ohm", "choke_h", "choke_dcr_ohm", "choke_rp_ohm")
BIAS_KEYS = ("w_um", "l_um", "nf", "id_a", "gm_s", "gm_vgs_s_per_v")
SMALL_SIGNAL_KEYS = ("gmb_s", "gds_s", "cgs_f", "cgd_f", "cgb_f", "cdb_f", "csb_f",
                     "sid_a2_per_hz")


class OpFileError(ValueError):
    """An operating-point file the model refuses; the message names the file and the key."""


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd_v: float
    temp_c: float
    frequency_hz: float

    @property
    def temp_k(self) -> float:
        return self.temp_c + 273.15


@dataclasses.dataclass(frozen=True)
class Source:
    rs_ohm: float
    choke_h: float
    choke_dcr_ohm: float
    choke_rp_ohm: float


@dataclasses.dataclass(frozen=True)
class Transistor:
    name: str
    block: str
    kind: str
    drain: str
    gate: str
    source: str
    w_um: float
    l_um: float
    nf: float
    id_a: float
    gm_s: float
    gm_vgs_s_per_v: float
    gmb_s: float = 0.0
    gds_s: float = 0.0
    cgs_f: float = 0.0
    cgd_f: float = 0.0
    cgb_f: float = 0.0
    cdb_f: float = 0.0
    csb_f: float = 0.0
    sid_a2_per_hz: float = 0.0
    sid_flicker_a2: float = 0.0
    c_intrinsic_f: tuple | None = None
    flavour: str = "01v8"

    @property
    def gm_id(self) -> float:
        return self.gm_s / self.id_a


@dataclasses.dataclass(frozen=True)
class Branch:
    block: str
    name: str
    a: str
    b: str
    g_s: float
    c_f: float
    noise_a2_per_hz: float | None = None

    @property
    def label(self) -> str:
        return f"{self.block}.{self.name}"


@dataclasses.dataclass(frozen=True)
class OperatingPoint:
    path: str
    corner: Corner
    source: Source
    transistors: dict[str, Transistor]
    branches: tuple[Branch, ...]

    def has_bias(self) -> bool:
        """True when the file carries the replicas and the mirror's pfets."""
        return all(name in self.transistors for name in BIAS[:5])


def read_op(path) -> OperatingPoint:
    """Read one corner's operating point; raise OpFileError on anything it cannot use."""
    reader = _Reader(str(path))
    return reader.read()


class _Reader:
    def __init__(self, path: str):
        self.path = path

    def fail(self, key: str | None, why: str):
        where = f"{self.path}: {key}: " if key else f"{self.path}: "
        raise OpFileError(where + why)

    def read(self) -> OperatingPoint:
        problem, text, data = None, "", {}
        try:
            text = pathlib.Path(self.path).read_bytes().decode("utf-8")
        except OSError as error:
            problem = f"cannot read ({error.strerror or error})"
        except UnicodeDecodeError:
            problem = "not UTF-8 text"
        if problem is None and not text.strip():
            problem = "empty file"
        if problem is None:
            try:
                data = tomllib.loads(text)
            except tomllib.TOMLDecodeError as error:
                problem = f"not valid TOML, truncated or garbled ({error})"
        if problem is not None:
            self.fail(None, problem)

        corner_table = self.table(data, "corner")
        source_table = self.table(data, "source")
        corner = Corner(
            name=self.text(corner_table, "corner", "name"),
            process=self.text(corner_table, "corner", "process"),
            **{key: self.number(corner_table, "corner", key) for key in CORNER_KEYS})
        source = Source(**{key: self.number(source_table, "source", key,
                                            open_circuit=key in ("choke_h", "choke_rp_ohm"))
                           for key in SOURCE_KEYS})
        if not source.rs_ohm > 0:
            self.fail("source.rs_ohm", f"must be positive, not {source.rs_ohm}")
        if source.choke_dcr_ohm < 0:
            self.fail("source.choke_dcr_ohm", f"must not be negative ({source.choke_dcr_ohm})")

        transistor_tables = self.table(data, "transistor")
        for name in SIGNAL_PATH:
            if name not in transistor_tables:
                self.fail(f"transistor.{name}", "missing table")
        transistors = {name: self.transistor(name, table)
                       for name, table in transistor_tables.items()}

        branch_tables = data.get("branch")
        if branch_tables is None:
            self.fail("branch", "missing: at least one [[branch]] is required")
        if not isinstance(branch_tables, list) or not branch_tables:
            self.fail("branch", "must be an array of tables ([[branch]]) with one entry or more")
        branches = tuple(self.branch(index, table) for index, table in enumerate(branch_tables))

        return OperatingPoint(self.path, corner, source, transistors, branches)

    # tables and values

    def table(self, data: dict, key: str) -> dict:
        if key not in data:
            self.fail(key, "missing table")
        if not isinstance(data[key], dict):
            self.fail(key, "must be a table")
        return data[key]

    def value(self, table: dict, prefix: str, key: str):
        if key not in table:
            self.fail(f"{prefix}.{key}", "missing key")
        return table[key]

    def number(self, table: dict, prefix: str, key: str, open_circuit: bool = False) -> float:
        value = self.value(table, prefix, key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            self.fail(f"{prefix}.{key}", f"not a number ({value!r})")
        value = float(value)
        # inf is allowed only where it means an open circuit (an ideal choke)
        if math.isnan(value) or (math.isinf(value) and not (open_circuit and value > 0)):
            self.fail(f"{prefix}.{key}", f"not a finite number ({value})")
        return value

    def matrix(self, table: dict, prefix: str, key: str) -> tuple:
        rows = self.value(table, prefix, key)
        if not (isinstance(rows, list) and len(rows) == 3
                and all(isinstance(row, list) and len(row) == 3 for row in rows)):
            self.fail(f"{prefix}.{key}", "must be 3 rows of 3 numbers (gate, drain, source)")
        return tuple(tuple(self.number({"x": x}, f"{prefix}.{key}[{i}]", "x")
                           for x in row) for i, row in enumerate(rows))

    def text(self, table: dict, prefix: str, key: str) -> str:
        value = self.value(table, prefix, key)
        if not isinstance(value, str):
            self.fail(f"{prefix}.{key}", f"not a string ({value!r})")
        return value

    def node(self, table: dict, prefix: str, key: str, default: str | None = None) -> str:
        if default is not None and key not in table:
            return default
        value = self.text(table, prefix, key)
        if value != GROUND and value not in NODES:
            self.fail(f"{prefix}.{key}",
                      f"node {value!r} is not one of {' '.join(NODES)} or {GROUND}")
        return value

    def transistor(self, name: str, table) -> Transistor:
        prefix = f"transistor.{name}"
        if not isinstance(table, dict):
            self.fail(prefix, "must be a table")
        signal = name in SIGNAL_PATH or any(
            table.get(key, GROUND) != GROUND for key in ("drain", "gate", "source"))
        default_node = None if signal else GROUND
        fields = {
            "name": name,
            "block": self.text(table, prefix, "block") if signal or "block" in table else "",
            "kind": self.text(table, prefix, "kind"),
            "drain": self.node(table, prefix, "drain", default_node),
            "gate": self.node(table, prefix, "gate", default_node),
            "source": self.node(table, prefix, "source", default_node),
        }
        if fields["kind"] not in ("nfet", "pfet"):
            self.fail(f"{prefix}.kind", f"must be nfet or pfet, not {fields['kind']!r}")
        if "flavour" in table:
            fields["flavour"] = self.text(table, prefix, "flavour")
            if fields["flavour"] not in FLAVOURS:
                self.fail(f"{prefix}.flavour",
                          f"must be one of {' '.join(FLAVOURS)}, not {fields['flavour']!r}")
        for key in BIAS_KEYS:
            fields[key] = self.number(table, prefix, key)
        for key in SMALL_SIGNAL_KEYS:
            if signal or key in table:
                fields[key] = self.number(table, prefix, key)
        for key in ("w_um", "l_um", "id_a", "gm_s"):
            if fields[key] <= 0:
                self.fail(f"{prefix}.{key}", f"must be positive, not {fields[key]}")
        if "c_intrinsic_f" in table:
            fields["c_intrinsic_f"] = self.matrix(table, prefix, "c_intrinsic_f")
        if "sid_flicker_a2" in table:
            fields["sid_flicker_a2"] = self.number(table, prefix, "sid_flicker_a2")
        for key in ("sid_a2_per_hz", "sid_flicker_a2"):
            if fields.get(key, 0.0) < 0:
                self.fail(f"{prefix}.{key}", f"a noise density cannot be negative ({fields[key]})")
        return Transistor(**fields)

    def branch(self, index: int, table) -> Branch:
        prefix = f"branch[{index}]"
        if not isinstance(table, dict):
            self.fail(prefix, "must be a table")
        if isinstance(table.get("name"), str):
            prefix = f"branch[{index}] ({table['name']})"
        noise = None
        if "noise_a2_per_hz" in table:
            noise = self.number(table, prefix, "noise_a2_per_hz")
            if noise < 0:
                self.fail(f"{prefix}.noise_a2_per_hz",
                          f"a noise density cannot be negative ({noise})")
        return Branch(
            block=self.text(table, prefix, "block"),
            name=self.text(table, prefix, "name"),
            a=self.node(table, prefix, "a"),
            b=self.node(table, prefix, "b"),
            g_s=self.number(table, prefix, "g_s"),
            c_f=self.number(table, prefix, "c_f"),
            noise_a2_per_hz=noise)
