def draw(drawing):
    raise NotImplementedError("rail_filter is not drawn yet")
