def draw(drawing):
    raise NotImplementedError("bias_mirror is not drawn yet")
