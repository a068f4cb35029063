use crate::fail;
use crate::model::Result;

/// removes `name VALUE` from the arguments and returns the value
pub fn take(args: &mut Vec<String>, name: &str) -> Result<Option<String>> {
    match args.iter().position(|w| w == name) {
        Some(i) if i + 1 < args.len() => {
            let value = args.remove(i + 1);
            args.remove(i);
            Ok(Some(value))
        }
        Some(_) => fail!("{name} needs a value"),
        None => Ok(None),
    }
}

/// removes every `name VALUE` from the arguments and returns the values in order
pub fn take_all(args: &mut Vec<String>, name: &str) -> Result<Vec<String>> {
    let mut values = Vec::new();
    while let Some(value) = take(args, name)? {
        values.push(value);
    }
    Ok(values)
}

/// removes a bare flag from the arguments
pub fn flag(args: &mut Vec<String>, name: &str) -> bool {
    match args.iter().position(|w| w == name) {
        Some(i) => {
            args.remove(i);
            true
        }
        None => false,
    }
}

pub fn count(args: &mut Vec<String>, name: &str, default: usize) -> Result<usize> {
    match take(args, name)? {
        Some(text) => match text.parse::<usize>() {
            Ok(n) if n > 0 => Ok(n),
            _ => fail!("{name} takes a positive count, not {text}"),
        },
        None => Ok(default),
    }
}

pub fn finish(args: &[String]) -> Result<()> {
    match args.first() {
        Some(word) => fail!("unexpected argument {word}"),
        None => Ok(()),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn words(text: &str) -> Vec<String> {
        text.split_whitespace().map(String::from).collect()
    }

    #[test]
    fn values_flags_and_leftovers() {
        let mut args = words("--load vfix0 --plain --jobs 3");
        assert_eq!(take(&mut args, "--load").unwrap().as_deref(), Some("vfix0"));
        assert!(flag(&mut args, "--plain"));
        assert_eq!(count(&mut args, "--jobs", 2).unwrap(), 3);
        assert!(finish(&args).is_ok());
        assert_eq!(count(&mut args, "--jobs", 2).unwrap(), 2);
    }

    #[test]
    fn repeated_values_in_order() {
        let mut args = words("--corner a.toml --jobs 2 --corner b.toml");
        assert_eq!(take_all(&mut args, "--corner").unwrap(), ["a.toml", "b.toml"]);
        assert_eq!(args, words("--jobs 2"));
        assert!(take_all(&mut args, "--corner").unwrap().is_empty());
        assert!(take_all(&mut words("--corner a.toml --corner"), "--corner").is_err());
    }

    #[test]
    fn missing_value_bad_count_and_leftover_fail() {
        assert!(take(&mut words("--load"), "--load").is_err());
        assert!(count(&mut words("--jobs 0"), "--jobs", 2).is_err());
        assert!(count(&mut words("--jobs two"), "--jobs", 2).is_err());
        assert!(finish(&words("stray")).is_err());
    }
}
