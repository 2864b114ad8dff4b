corner = ["tt"]
