* {device} W={w} um L={l} um vdd={vdd} V (tag {tag})
E{tag}d {tag}d 0 x 0 {gain}
E{tag}g {tag}g 0 y 0 {gain}
X{tag} {tag}d {tag}g 0 0 {device} w={w} l={l}
