# core layout, match and extraction
