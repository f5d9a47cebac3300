E{tag} {tag}d 0 x 0 {gain}
M{tag} {tag}d g 0 0 {name} w={w} l={l}
