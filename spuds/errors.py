class InputError(Exception):
    """A missing or garbled input, named by its file and field."""

    def __init__(self, path, field, problem):
        super().__init__(f"{path}: {field}: {problem}")
        self.path, self.field, self.problem = str(path), field, problem
