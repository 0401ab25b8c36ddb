"""Figure extraction for the kregfront testbenches."""
