"""sg13pa: mm-wave HBT primitives and the 60 GHz common-base PA output stage on IHP SG13G2."""
