.ends a
