* beta, extracted by Magic
