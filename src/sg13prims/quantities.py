import math
import re

import pint

units = pint.UnitRegistry()
Quantity = units.Quantity


class ParamError(ValueError):
    pass


class Param:
    """A typed parameter: one unit, optional bounds and grid, and the source of its limits."""

    def __init__(self, unit, min=None, max=None, grid=None, default=None, source="", choices=None):
        self.unit = unit
        self.min = min
        self.max = max
        self.grid = grid
        self.default = default
        self.source = source
        self.choices = choices
        self.name = None

    def __set_name__(self, owner, name):
        self.name = name

    def __get__(self, instance, owner):
        if instance is None:
            return self
        return instance._values[self.name]

    def _fail(self, owner, value, why):
        cite = f" ({self.source})" if self.source else ""
        raise ParamError(f"{owner}.{self.name} = {value}: {why}{cite}")

    def check(self, owner, value):
        if value is None:
            if self.default is None:
                self._fail(owner, "missing", "a value is required")
            value = self.default
        if self.choices is not None:
            if value not in self.choices:
                self._fail(owner, value, f"must be one of {sorted(self.choices)}")
            return value
        if self.unit is None:
            number = value
            if isinstance(value, Quantity) or not isinstance(value, (int, float)) or isinstance(value, bool):
                self._fail(owner, value, "must be a plain number")
        else:
            if isinstance(value, str):
                try:
                    value = Quantity(value)
                except Exception:
                    self._fail(owner, value, "is not a quantity")
            if not isinstance(value, Quantity):
                self._fail(owner, value, f"needs a unit of {self.unit}")
            if not value.is_compatible_with(self.unit):
                self._fail(owner, value, f"has the wrong dimension for {self.unit}")
            number = value.to(self.unit).magnitude
        if isinstance(number, float) and not math.isfinite(number):
            self._fail(owner, value, "is not finite")
        if self.min is not None and number < self.min - 1e-12:
            self._fail(owner, value, f"is below the limit {self.min} {self.unit or ''}".rstrip())
        if self.max is not None and number > self.max + 1e-12:
            self._fail(owner, value, f"is above the limit {self.max} {self.unit or ''}".rstrip())
        if self.grid is not None:
            steps = number / self.grid
            if abs(steps - round(steps)) > 1e-6:
                self._fail(owner, value, f"is off the {self.grid} {self.unit} grid")
        if self.unit is None:
            return number
        return Quantity(number, self.unit)


class Count(Param):
    """A whole number: an int, never a float, a bool or a quantity."""

    def __init__(self, min=None, max=None, default=None, source="", choices=None):
        super().__init__(None, min=min, max=max, default=default, source=source, choices=choices)

    def check(self, owner, value):
        if value is not None and (isinstance(value, bool) or not isinstance(value, int)):
            self._fail(owner, value, "must be a whole number (int)")
        return super().check(owner, value)


class Flag(Param):
    """True or False, and nothing that merely compares equal to them."""

    def __init__(self, default=None, source=""):
        super().__init__(None, default=default, source=source)

    def check(self, owner, value):
        if value is None:
            value = self.default
        if not isinstance(value, bool):
            self._fail(owner, value, "must be True or False")
        return value


class Relation:
    """A limit that ties several parameters together, declared on the class beside them."""

    def __init__(self, text, holds, source=""):
        self.text = text
        self.holds = holds
        self.source = source

    def check(self, owner, instance):
        if not self.holds(instance):
            cite = f" ({self.source})" if self.source else ""
            raise ParamError(f"{owner}: {self.text} does not hold{cite}")


class Typed:
    """Base of every object with Param fields; checks them all when built."""

    relations = ()

    def __init__(self, **values):
        params = self.params()
        unknown = set(values) - set(params)
        if unknown:
            raise ParamError(f"{type(self).__name__}: unknown parameter {sorted(unknown)[0]}")
        self._values = {}
        for name, param in params.items():
            self._values[name] = param.check(type(self).__name__, values.get(name))
        for relation in self.relations:
            relation.check(type(self).__name__, self)

    @classmethod
    def params(cls):
        found = {}
        for klass in reversed(cls.__mro__):
            for name, value in vars(klass).items():
                if isinstance(value, Param):
                    found[name] = value
        return found

    def um(self, name):
        return self._values[name].to("um").magnitude

    def value(self, name, unit):
        return self._values[name].to(unit).magnitude


class NetName(Param):
    """A net name: a letter, then letters, digits, underscores or brackets."""

    pattern = re.compile(r"^[A-Za-z][A-Za-z0-9_\[\]<>!]*$")

    def __init__(self, default=None, source="", choices=None):
        super().__init__(None, default=default, source=source, choices=choices)

    def check(self, owner, value):
        if value is None:
            if self.default is None:
                self._fail(owner, "missing", "a value is required")
            value = self.default
        if not isinstance(value, str) or not self.pattern.match(value):
            self._fail(owner, value, "is not a net name")
        if self.choices is not None and value not in self.choices:
            self._fail(owner, value, f"must be one of {sorted(self.choices)}")
        return value
