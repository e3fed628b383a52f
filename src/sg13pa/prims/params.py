"""Parameter errors shared by every primitive: each names the parameter and its legal range."""
from __future__ import annotations


class ParamError(ValueError):
    """An illegal primitive parameter. The message names the parameter and its legal range."""

    def __init__(self, prim: str, param: str, value, legal: str):
        self.prim, self.param, self.value, self.legal = prim, param, value, legal
        super().__init__(f"{prim}: parameter {param} = {value!r} is illegal; legal: {legal}")
