def draw(drawing):
    raise NotImplementedError("lna_core is not drawn yet")
