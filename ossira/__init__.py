# Ossira support code
