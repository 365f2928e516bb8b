class ViewsError(Exception):
    pass
