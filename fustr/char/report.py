def write(row_name):
    pass
