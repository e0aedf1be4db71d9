from .quantities import Param, ParamError, Quantity, Typed, units
from .primitive import Device, Pin, Primitive
