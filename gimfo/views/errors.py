from gimfo.errors import Stop


class ViewsError(Stop):
    pass
